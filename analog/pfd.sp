* pfd: tristate phase-frequency detector with dynamic set stages
.subckt pfd ref fb en up upb dn dnb vdd vss

* reference side
Nup1 ua1 rst vdd vdd pmos_lvt l=20n nfin=1
Nup2 ua ref ua1 vdd pmos_lvt l=20n nfin=1
Nun1 ua rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: holds ua low against the pmos stack leakage
Nup3 ub ua vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: holds ub high against the nmos stack leakage
Nun2 ub ua ub1 vss nmos_lvt l=20n nfin=1
Nun3 ub1 ref vss vss nmos_lvt l=20n nfin=1
Nup4 up ub vdd vdd pmos_lvt l=20n nfin=2
Nun4 up ub vss vss nmos_lvt l=20n nfin=2
Nup5 upb up vdd vdd pmos_lvt l=20n nfin=2
Nun5 upb up vss vss nmos_lvt l=20n nfin=2

* feedback side
Ndp1 da1 rst vdd vdd pmos_lvt l=20n nfin=1
Ndp2 da fb da1 vdd pmos_lvt l=20n nfin=1
Ndn1 da rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: holds da low against the pmos stack leakage
Ndp3 db da vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: holds db high against the nmos stack leakage
Ndn2 db da db1 vss nmos_lvt l=20n nfin=1
Ndn3 db1 fb vss vss nmos_lvt l=20n nfin=1
Ndp4 dn db vdd vdd pmos_lvt l=20n nfin=2
Ndn4 dn db vss vss nmos_lvt l=20n nfin=2
Ndp5 dnb dn vdd vdd pmos_lvt l=20n nfin=2
Ndn5 dnb dn vss vss nmos_lvt l=20n nfin=2

* reset: both outputs high, or en low
Nrp1 both up vdd vdd pmos_lvt l=20n nfin=1
Nrp2 both dn vdd vdd pmos_lvt l=20n nfin=1
Nrn1 both up rs1 vss nmos_lvt l=20n nfin=1
Nrn2 rs1 dn vss vss nmos_lvt l=20n nfin=1
Nrp5 rst both vdd vdd pmos_lvt l=20n nfin=2
Nrp6 rst en vdd vdd pmos_lvt l=20n nfin=2
Nrn5 rst both rs2 vss nmos_lvt l=20n nfin=2
Nrn6 rs2 en vss vss nmos_lvt l=20n nfin=2

Cua1 ua1 vss {cwire}
Cua ua vss {cwire}
Cub ub vss {cwire}
Cub1 ub1 vss {cwire}
Cda1 da1 vss {cwire}
Cda da vss {cwire}
Cdb db vss {cwire}
Cdb1 db1 vss {cwire}
Cboth both vss {cwire}
Crs1 rs1 vss {cwire}
Crst rst vss {cwire}
Crs2 rs2 vss {cwire}
.ends pfd
