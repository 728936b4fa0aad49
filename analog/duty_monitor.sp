* duty_monitor: duty-cycle monitor on the eight lane phases
.subckt duty_monitor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 q4 q5 q6 q7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd vss

* taps and averagers
Xtap0 ph0 avg0 vdd vss duty_tap
Xtap1 ph1 avg1 vdd vss duty_tap
Xtap2 ph2 avg2 vdd vss duty_tap
Xtap3 ph3 avg3 vdd vss duty_tap
Xtap4 ph4 avg4 vdd vss duty_tap
Xtap5 ph5 avg5 vdd vss duty_tap
Xtap6 ph6 avg6 vdd vss duty_tap
Xtap7 ph7 avg7 vdd vss duty_tap

* comparators
Xcomp0 avg0 vth pbias q0 vdd vss duty_comp
Xcomp1 avg1 vth pbias q1 vdd vss duty_comp
Xcomp2 avg2 vth pbias q2 vdd vss duty_comp
Xcomp3 avg3 vth pbias q3 vdd vss duty_comp
Xcomp4 avg4 vth pbias q4 vdd vss duty_comp
Xcomp5 avg5 vth pbias q5 vdd vss duty_comp
Xcomp6 avg6 vth pbias q6 vdd vss duty_comp
Xcomp7 avg7 vth pbias q7 vdd vss duty_comp

* thresholds and bias
Xref vth pbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd vss duty_ref

* wire loads
Cavg0 avg0 vss {cwire}
Cavg1 avg1 vss {cwire}
Cavg2 avg2 vss {cwire}
Cavg3 avg3 vss {cwire}
Cavg4 avg4 vss {cwire}
Cavg5 avg5 vss {cwire}
Cavg6 avg6 vss {cwire}
Cavg7 avg7 vss {cwire}
Cvth vth vss {8*cwire}
Cpbias pbias vss {8*cwire}
.ends duty_monitor
