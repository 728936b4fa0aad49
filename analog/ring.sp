* ring: four stages, eight phases 45 degrees apart
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 nbb pbb nf pf vdd vss
Xstage1 p7 p3 p0 p4 nbb pbb nf pf vdd vss ring_stage
Xstage2 p0 p4 p1 p5 nbb pbb nf pf vdd vss ring_stage
Xstage3 p1 p5 p2 p6 nbb pbb nf pf vdd vss ring_stage
Xstage4 p2 p6 p3 p7 nbb pbb nf pf vdd vss ring_stage

Cp0 p0 vss {cwire}
Cp1 p1 vss {cwire}
Cp2 p2 vss {cwire}
Cp3 p3 vss {cwire}
Cp4 p4 vss {cwire}
Cp5 p5 vss {cwire}
Cp6 p6 vss {cwire}
Cp7 p7 vss {cwire}
Cnbb nbb vss {cwire}
Cpbb pbb vss {cwire}
Cnf nf vss {cwire}
Cpf pf vss {cwire}
.ends ring
