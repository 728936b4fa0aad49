* ring_stage: pseudo-differential starved delay cell
.subckt ring_stage inp inn outp outn nb vdd vss

* outp half, driven from inn
Npup outp inn vdd vdd pmos_lvt l=20n nfin=128
Nswp outp inn tailp vss nmos_lvt l=20n nfin=128
Nknp outp outn tailp vss nmos_lvt l=20n nfin=32
Nkpp outp outn vdd vdd pmos_lvt l=20n nfin=32
Nstp tailp nb vss vss nmos_lvt l=40n nfin=24 $ 40 nm: flicker and mirror accuracy

* outn half, driven from inp
Npun outn inp vdd vdd pmos_lvt l=20n nfin=128
Nswn outn inp tailn vss nmos_lvt l=20n nfin=128
Nknn outn outp tailn vss nmos_lvt l=20n nfin=32
Nkpn outn outp vdd vdd pmos_lvt l=20n nfin=32
Nstn tailn nb vss vss nmos_lvt l=40n nfin=24 $ 40 nm: flicker and mirror accuracy

Ctailp tailp vss {cwire}
Ctailn tailn vss {cwire}
.ends ring_stage
