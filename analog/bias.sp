* bias: ring bias, fine V-to-I, window ladder and pump references
.subckt bias vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vdd vss

* pump references
Rcp vdd nbias_cp {74k*rfac}
Nncp nbias_cp nbias_cp vss vss nmos_lvt l=40n nfin=2
Nmcp pbias_cp nbias_cp vss vss nmos_lvt l=40n nfin=2
Npcp pbias_cp pbias_cp vdd vdd pmos_lvt l=40n nfin=2

* band mirror and fine V-to-I
Nband psum nb_slew vss vss nmos_lvt l=40n nfin=4 $ equals the band DAC output diode
Nfine psum vctl src vss nmos_lvt l=40n nfin=16 $ wide: low gate drive at the bottom of the range
Rfine src vss {9k*rfac}
Npsum psum psum vdd vdd pmos_lvt l=40n nfin=16
Npout nb psum vdd vdd pmos_lvt l=40n nfin=16

* ring diode
Nnb nb nb vss vss nmos_lvt l=40n nfin=4 $ 40 nm: same length as the ring's starving pair

* window ladder
Rladder1 vdd vh {350k*rfac}
Rladder2 vh vpark {212.5k*rfac}
Rladder3 vpark vl {37.5k*rfac}
Rladder4 vl vss {400k*rfac}

Cpsum psum vss {cwire}
Csrc src vss {cwire}
.ends bias
