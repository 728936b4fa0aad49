* loop_filter: passive second-order loop filter
.subckt loop_filter vctl vss
R1 vctl n1 {8k*rfac}
C1 n1 vss {18p*cfac}
* C1/22: pole near 25 MHz, above a 5.4 MHz crossover at ss 187.5 MHz
C2 vctl vss {0.8p*cfac}
Cn1 n1 vss {cwire}
.ends loop_filter
