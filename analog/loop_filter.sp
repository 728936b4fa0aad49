* loop_filter: passive second-order loop filter
.subckt loop_filter vctl vss
R1 vctl n1 {8k*rfac}
C1 n1 vss {18p*cfac}
C2 vctl vss {1.2p*cfac}
Cn1 n1 vss {cwire}
.ends loop_filter
