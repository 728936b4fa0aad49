* band_dac: geometric band current, one switched mirror ratio a bit
.subckt band_dac b0 b1 b2 b3 nb_raw vdd vss

* reference
Rref vdd n0 {20k*rfac}
Nref n0 n0 vss vss nmos_lvt l=40n nfin=10 $ 40 nm: mirror accuracy

* bit 0 times 11/10
Nm0 p1 n0 vss vss nmos_lvt l=40n nfin=10
Nx0 s0 n0 vss vss nmos_lvt l=40n nfin=1
Nw0 p1 b0 s0 vss nmos_lvt l=20n nfin=2

* bit 1 times 6/5
Nd1 p1 p1 vdd vdd pmos_lvt l=40n nfin=10
Nm1 n2 p1 vdd vdd pmos_lvt l=40n nfin=10
Nx1 s1 p1 vdd vdd pmos_lvt l=40n nfin=2
Nw1 n2 b1n s1 vdd pmos_lvt l=20n nfin=2
Ni1p b1n b1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n b1n b1 vss vss nmos_lvt l=20n nfin=1

* bit 2 times 19/13
Nd2 n2 n2 vss vss nmos_lvt l=40n nfin=13
Nm2 p3 n2 vss vss nmos_lvt l=40n nfin=13
Nx2 s2 n2 vss vss nmos_lvt l=40n nfin=6
Nw2 p3 b2 s2 vss nmos_lvt l=20n nfin=2

* bit 3 times 15/7
Nd3 p3 p3 vdd vdd pmos_lvt l=40n nfin=7
Nm3 nb_raw p3 vdd vdd pmos_lvt l=40n nfin=7
Nx3 s3 p3 vdd vdd pmos_lvt l=40n nfin=8
Nw3 nb_raw b3n s3 vdd pmos_lvt l=20n nfin=4
Ni3p b3n b3 vdd vdd pmos_lvt l=20n nfin=1
Ni3n b3n b3 vss vss nmos_lvt l=20n nfin=1

* output diode
Nout nb_raw nb_raw vss vss nmos_lvt l=40n nfin=4 $ matches the ring diode in bias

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
