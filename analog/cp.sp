* cp: current-steering charge pump with dump-node follower and park switch
.subckt cp up upb dn dnb vctl vpark search nbias_cp pbias_cp vdd vss

* search gating of the mirror gates
Nsp searchb search vdd vdd pmos_lvt l=20n nfin=1
Nsn searchb search vss vss nmos_lvt l=20n nfin=1
Ngp pgate searchb pbias_cp vss nmos_lvt l=20n nfin=1
Ngpo pgate searchb vdd vdd pmos_lvt l=20n nfin=1
Ngn ngate searchb nbias_cp vss nmos_lvt l=20n nfin=1
Ngno ngate search vss vss nmos_lvt l=20n nfin=1

* 15 uA sources
Nmp psrc pgate vdd vdd pmos_lvt l=40n nfin=6 $ three times the 5 uA reference diode
Nmn nsrc ngate vss vss nmos_lvt l=40n nfin=6 $ three times the 5 uA reference diode

* steering switches
Nwu vctl upb psrc vdd pmos_lvt l=20n nfin=4 $ 4 fins: pmos switch drop below 50 mV
Nwud dump up psrc vdd pmos_lvt l=20n nfin=4 $ 4 fins: pmos switch drop below 50 mV
Nwd vctl dn nsrc vss nmos_lvt l=20n nfin=3 $ 3 fins: nmos switch drop below 50 mV
Nwdd dump dnb nsrc vss nmos_lvt l=20n nfin=3 $ 3 fins: nmos switch drop below 50 mV

* dump follower, pmos pair for the low half of the range
Nbpt ptail pbias_cp vdd vdd pmos_lvt l=40n nfin=8 $ 20 uA, above the 15 uA it must source
Nbp1 pmir vctl ptail vdd pmos_lvt l=20n nfin=4
Nbp2 dump dump ptail vdd pmos_lvt l=20n nfin=4
Nbpl1 pmir pmir vss vss nmos_lvt l=20n nfin=2
Nbpl2 dump pmir vss vss nmos_lvt l=20n nfin=2

* dump follower, nmos pair for the high half of the range
Nbnt ntail nbias_cp vss vss nmos_lvt l=40n nfin=8 $ 20 uA, above the 15 uA it must sink
Nbn1 nmir vctl ntail vss nmos_lvt l=20n nfin=4
Nbn2 dump dump ntail vss nmos_lvt l=20n nfin=4
Nbnl1 nmir nmir vdd vdd pmos_lvt l=20n nfin=2
Nbnl2 dump nmir vdd vdd pmos_lvt l=20n nfin=2
Cdump dump vss {50f*cfac}

* park switch
Npark vctl search vpark vss nmos_lvt l=20n nfin=4 $ 4 fins: parks the 19 pF filter within the search settling time

Csearchb searchb vss {cwire}
Cpgate pgate vss {cwire}
Cngate ngate vss {cwire}
Cpsrc psrc vss {cwire}
Cnsrc nsrc vss {cwire}
Cptail ptail vss {cwire}
Cpmir pmir vss {cwire}
Cntail ntail vss {cwire}
Cnmir nmir vss {cwire}
.ends cp
