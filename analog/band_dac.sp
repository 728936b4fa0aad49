* band_dac: supply-independent reference, floor current and geometric code ladder
.subckt band_dac b0 b1 b2 b3 nb_raw vdd vss

* reference loop
* The current is the Vgs of Nvg over Rvg, with no term in VDD. Unlike a PTAT loop it does not drop
* at ff cold, where the ring needs the most current for a given frequency.
Npd pd pd vdd vdd pmos_lvt l=40n nfin=8
Npm ng pd vdd vdd pmos_lvt l=40n nfin=8
Nvg ng ns vss vss nmos_lvt l=40n nfin=8
Nvs pd ng ns vss nmos_lvt l=40n nfin=32 $ wide: low Vgs keeps ng under VDD at ss cold
Rvg ns vss {57k*rfac}

* start-up
Rsu vdd su {2000k*rfac}
Nsd su ns vss vss nmos_lvt l=20n nfin=16
Nsu pd su ns vss nmos_lvt l=20n nfin=1

* floor current into the output
Nfl nb_raw pd vdd vdd pmos_lvt l=40n nfin=12 $ floor: evens the frequency steps near band 0

* chain input
Npn n0 pd vdd vdd pmos_lvt l=40n nfin=12
Nref n0 n0 vss vss nmos_lvt l=40n nfin=8 $ 40 nm: mirror accuracy

* bit 0 times 9/8
Nm0 p1 n0 vss vss nmos_lvt l=40n nfin=8
Nx0 s0 n0 vss vss nmos_lvt l=40n nfin=1
Nw0 p1 b0 s0 vss nmos_lvt l=20n nfin=2

* bit 1 times 15/12
Nd1 p1 p1 vdd vdd pmos_lvt l=40n nfin=12
Nm1 n2 p1 vdd vdd pmos_lvt l=40n nfin=12
Nx1 s1 p1 vdd vdd pmos_lvt l=40n nfin=3
Nw1 n2 b1n s1 vdd pmos_lvt l=20n nfin=2
Ni1p b1n b1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n b1n b1 vss vss nmos_lvt l=20n nfin=1

* bit 2 times 25/16
* At 19/12 the carries into this bit stepped 10.9 % at ff -40 C on the reworked ring.
Nd2 n2 n2 vss vss nmos_lvt l=40n nfin=32
Nm2 p3 n2 vss vss nmos_lvt l=40n nfin=32
Nx2 s2 n2 vss vss nmos_lvt l=40n nfin=18
Nw2 p3 b2 s2 vss nmos_lvt l=20n nfin=5 $ density of the landed switch on 7 fins

* bit 3 times 19/8
Nd3 p3 p3 vdd vdd pmos_lvt l=40n nfin=8
Nm3 nb_raw p3 vdd vdd pmos_lvt l=40n nfin=8
Nx3 s3 p3 vdd vdd pmos_lvt l=40n nfin=11
Nw3 nb_raw b3n s3 vdd pmos_lvt l=20n nfin=6
Ni3p b3n b3 vdd vdd pmos_lvt l=20n nfin=1
Ni3n b3n b3 vss vss nmos_lvt l=20n nfin=1

* output diode
Nout nb_raw nb_raw vss vss nmos_lvt l=100n nfin=8 $ a twelfth of a ring stage's band tail

Cpd pd vss {cwire}
Cng ng vss {cwire}
Cns ns vss {cwire}
Csu su vss {cwire}
Cn0 n0 vss {cwire}
Cp1 p1 vss {cwire}
Cn2 n2 vss {cwire}
Cp3 p3 vss {cwire}
Cs0 s0 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cb1n b1n vss {cwire}
Cb3n b3n vss {cwire}
.ends band_dac
