* duty_ref: sixteen duty thresholds from 42.5 to 57.5 %, one selected onto vth, and the comparators' bias
.subckt duty_ref vth pbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd vss

* ladder, 1 % of VDD a step; code c stands for a duty of 42.5 + c %, so its tap sits at 57.5 - c % of VDD
Rhigh vdd t0 {42.5k*rfac}
R0 t0 t1 {1k*rfac} $ 100 kOhm in all: 7 uA, and about 25 kOhm behind vth
R1 t1 t2 {1k*rfac}
R2 t2 t3 {1k*rfac}
R3 t3 t4 {1k*rfac}
R4 t4 t5 {1k*rfac}
R5 t5 t6 {1k*rfac}
R6 t6 t7 {1k*rfac}
R7 t7 t8 {1k*rfac}
R8 t8 t9 {1k*rfac}
R9 t9 t10 {1k*rfac}
R10 t10 t11 {1k*rfac}
R11 t11 t12 {1k*rfac}
R12 t12 t13 {1k*rfac}
R13 t13 t14 {1k*rfac}
R14 t14 t15 {1k*rfac}
Rlow t15 vss {42.5k*rfac}

* one-hot select
Nn0 t0 sel0 vth vss nmos_lvt l=20n nfin=1 $ one fin: a DC level, and little junction on vth
Np0 t0 selb0 vth vdd pmos_lvt l=20n nfin=1
Nn1 t1 sel1 vth vss nmos_lvt l=20n nfin=1
Np1 t1 selb1 vth vdd pmos_lvt l=20n nfin=1
Nn2 t2 sel2 vth vss nmos_lvt l=20n nfin=1
Np2 t2 selb2 vth vdd pmos_lvt l=20n nfin=1
Nn3 t3 sel3 vth vss nmos_lvt l=20n nfin=1
Np3 t3 selb3 vth vdd pmos_lvt l=20n nfin=1
Nn4 t4 sel4 vth vss nmos_lvt l=20n nfin=1
Np4 t4 selb4 vth vdd pmos_lvt l=20n nfin=1
Nn5 t5 sel5 vth vss nmos_lvt l=20n nfin=1
Np5 t5 selb5 vth vdd pmos_lvt l=20n nfin=1
Nn6 t6 sel6 vth vss nmos_lvt l=20n nfin=1
Np6 t6 selb6 vth vdd pmos_lvt l=20n nfin=1
Nn7 t7 sel7 vth vss nmos_lvt l=20n nfin=1
Np7 t7 selb7 vth vdd pmos_lvt l=20n nfin=1
Nn8 t8 sel8 vth vss nmos_lvt l=20n nfin=1
Np8 t8 selb8 vth vdd pmos_lvt l=20n nfin=1
Nn9 t9 sel9 vth vss nmos_lvt l=20n nfin=1
Np9 t9 selb9 vth vdd pmos_lvt l=20n nfin=1
Nn10 t10 sel10 vth vss nmos_lvt l=20n nfin=1
Np10 t10 selb10 vth vdd pmos_lvt l=20n nfin=1
Nn11 t11 sel11 vth vss nmos_lvt l=20n nfin=1
Np11 t11 selb11 vth vdd pmos_lvt l=20n nfin=1
Nn12 t12 sel12 vth vss nmos_lvt l=20n nfin=1
Np12 t12 selb12 vth vdd pmos_lvt l=20n nfin=1
Nn13 t13 sel13 vth vss nmos_lvt l=20n nfin=1
Np13 t13 selb13 vth vdd pmos_lvt l=20n nfin=1
Nn14 t14 sel14 vth vss nmos_lvt l=20n nfin=1
Np14 t14 selb14 vth vdd pmos_lvt l=20n nfin=1
Nn15 t15 sel15 vth vss nmos_lvt l=20n nfin=1
Np15 t15 selb15 vth vdd pmos_lvt l=20n nfin=1

Ct0 t0 vss {cwire}
Ct1 t1 vss {cwire}
Ct2 t2 vss {cwire}
Ct3 t3 vss {cwire}
Ct4 t4 vss {cwire}
Ct5 t5 vss {cwire}
Ct6 t6 vss {cwire}
Ct7 t7 vss {cwire}
Ct8 t8 vss {cwire}
Ct9 t9 vss {cwire}
Ct10 t10 vss {cwire}
Ct11 t11 vss {cwire}
Ct12 t12 vss {cwire}
Ct13 t13 vss {cwire}
Ct14 t14 vss {cwire}
Ct15 t15 vss {cwire}

* comparator bias
Nbias pbias pbias vdd vdd pmos_lvt l=80n nfin=1
Rbias pbias vss {200k*rfac} $ about 2 uA: a comparator resolves 1 mV within a 3 ns slot
Cpbias pbias vss {cwire}
.ends duty_ref
