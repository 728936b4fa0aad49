* outbuf: two-inverter phase buffer toward one lane
.subckt outbuf in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1 $ one fin: light load on the ring
Nn1 mid in vss vss nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ drives 20 fF route and the lane inverter
Nn2 out mid vss vss nmos_lvt l=20n nfin=3
Cmid mid vss {cwire}
.ends outbuf
