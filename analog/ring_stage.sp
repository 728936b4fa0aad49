* ring_stage: pseudo-differential delay cell starved on both edges
.subckt ring_stage inp inn outp outn nbb pbb nf pf vdd vss

* outp half, driven from inn
Nhbp headp pbb vdd vdd pmos_lvt l=100n nfin=96 $ band head: 100 nm for matching and flicker, gate on the slew capacitor
Nhfp headp pf vdd vdd pmos_lvt l=80n nfin=48 $ fine head: sets Kvco
Npup outp inn headp vdd pmos_lvt l=20n nfin=64
Nkpp outp outn headp vdd pmos_lvt l=20n nfin=16
Nswp outp inn tailp vss nmos_lvt l=20n nfin=64
Nknp outp outn tailp vss nmos_lvt l=20n nfin=16
Ntbp tailp nbb vss vss nmos_lvt l=100n nfin=96 $ band tail: 12 times the DAC's output diode
Ntfp tailp nf vss vss nmos_lvt l=80n nfin=48 $ fine tail: 48/256 of the V-to-I

* outn half, driven from inp
Nhbn headn pbb vdd vdd pmos_lvt l=100n nfin=96
Nhfn headn pf vdd vdd pmos_lvt l=80n nfin=48
Npun outn inp headn vdd pmos_lvt l=20n nfin=64
Nkpn outn outp headn vdd pmos_lvt l=20n nfin=16
Nswn outn inp tailn vss nmos_lvt l=20n nfin=64
Nknn outn outp tailn vss nmos_lvt l=20n nfin=16
Ntbn tailn nbb vss vss nmos_lvt l=100n nfin=96
Ntfn tailn nf vss vss nmos_lvt l=80n nfin=48

Cheadp headp vss {cwire}
Cheadn headn vss {cwire}
Ctailp tailp vss {cwire}
Ctailn tailn vss {cwire}
.ends ring_stage
