* monitor: eight-tap phase monitor on the detector's up and dn
.subckt monitor up dn q0 q1 q2 q3 q4 q5 q6 q7 lead vdd vss
Xgate up dn start clk first vdd vss mon_gate

Xalign start tap0 vdd vss mon_tap
Xtap1 tap0 tap1 vdd vss mon_tap
Xtap2 tap1 tap2 vdd vss mon_tap
Xtap3 tap2 tap3 vdd vss mon_tap
Xtap4 tap3 tap4 vdd vss mon_tap
Xtap5 tap4 tap5 vdd vss mon_tap
Xtap6 tap5 tap6 vdd vss mon_tap
Xtap7 tap6 tap7 vdd vss mon_tap
Xtap8 tap7 tap8 vdd vss mon_tap

Xsample0 tap1 clk q0 vdd vss mon_sampler
Xsample1 tap2 clk q1 vdd vss mon_sampler
Xsample2 tap3 clk q2 vdd vss mon_sampler
Xsample3 tap4 clk q3 vdd vss mon_sampler
Xsample4 tap5 clk q4 vdd vss mon_sampler
Xsample5 tap6 clk q5 vdd vss mon_sampler
Xsample6 tap7 clk q6 vdd vss mon_sampler
Xsample7 tap8 clk q7 vdd vss mon_sampler
Xsamplelead first clk lead vdd vss mon_sampler

* wire loads
Cstart start vss {cwire}
Cfirst first vss {cwire}
Ctap0 tap0 vss {cwire}
Ctap1 tap1 vss {cwire}
Ctap2 tap2 vss {cwire}
Ctap3 tap3 vss {cwire}
Ctap4 tap4 vss {cwire}
Ctap5 tap5 vss {cwire}
Ctap6 tap6 vss {cwire}
Ctap7 tap7 vss {cwire}
Ctap8 tap8 vss {cwire}
Cclk clk vss {4*cwire}
.ends monitor
