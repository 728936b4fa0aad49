* gurnard_analog: analog top of the receive clock
.subckt gurnard_analog ref band0 band1 band2 band3 search cp_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ div div4 wc_hi wc_lo mon_q0 mon_q1 mon_q2 mon_q3 mon_q4 mon_q5 mon_q6 mon_q7 mon_lead vctl vdd vss

* detector to bias
Xcore ref band0 band1 band2 band3 search cp_en div wc_hi wc_lo
+ mon_q0 mon_q1 mon_q2 mon_q3 mon_q4 mon_q5 mon_q6 mon_q7 mon_lead vctl nbb pbb nf pf vdd vss loop_core

* oscillator and phase outputs
Xring p0 p1 p2 p3 p4 p5 p6 p7 nbb pbb nf pf vdd vss ring
Xout0 p0 ph0 vdd vss outbuf
Xout1 p1 ph1 vdd vss outbuf
Xout2 p2 ph2 vdd vss outbuf
Xout3 p3 ph3 vdd vss outbuf
Xout4 p4 ph4 vdd vss outbuf
Xout5 p5 ph5 vdd vss outbuf
Xout6 p6 ph6 vdd vss outbuf
Xout7 p7 ph7 vdd vss outbuf

* feedback divider
* Every phase carries an equal tap, so the divider's load on p0 does not skew lane 0.
Xtap0 p0 dclk vdd vss div_tap
Xtap1 p1 tap1 vdd vss div_tap
Xtap2 p2 tap2 vdd vss div_tap
Xtap3 p3 tap3 vdd vss div_tap
Xtap4 p4 tap4 vdd vss div_tap
Xtap5 p5 tap5 vdd vss div_tap
Xtap6 p6 tap6 vdd vss div_tap
Xtap7 p7 tap7 vdd vss div_tap
Xdiv dclk div4 div vdd vss divider

* wire loads
Cw_dclk dclk vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
.ends gurnard_analog
