* divider: four TSPC stages, divide by 16 with a divide-by-4 tap
.subckt divider clk div4 div vdd vss
Xstage1 clk q1 q1b vdd vss tspc_div2
Xstage2 q1 div4 q2b vdd vss tspc_div2
Xstage3 div4 q3 q3b vdd vss tspc_div2
Xstage4 q3 div q4b vdd vss tspc_div2
Cq1 q1 vss {cwire}
Cq1b q1b vss {cwire}
Cq2b q2b vss {cwire}
Cq3 q3 vss {cwire}
Cq3b q3b vss {cwire}
Cq4b q4b vss {cwire}
.ends divider
