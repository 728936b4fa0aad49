* slew_rc: band current slew filters, head replica and search followers
.subckt slew_rc nb_raw nb_band pb_band search vdd vss

* search inverter
Nsinvp searchb search vdd vdd pmos_lvt l=20n nfin=2
Nsinvn searchb search vss vss nmos_lvt l=20n nfin=2

* head replica
* One copy of the DAC's output diode for every head, so no stage carries a replica of its own.
Nrep pb_raw nb_raw vss vss nmos_lvt l=100n nfin=72 $ 9 times the DAC diode: offset a third of an 8-fin copy
Nrpd pb_raw pb_raw vdd vdd pmos_lvt l=100n nfin=72 $ heads are 96 fins: 12 times the DAC current

* slew filters
* The capacitors sit on the ring's gates with nothing in series, so no switch noise reaches them.
Rslewn nb_raw nb_band {160k*rfac}
Cslewn nb_band vss {50p*cfac}
Rslewp pb_raw pb_band {160k*rfac}
Cslewp pb_band vdd {50p*cfac}

* follower bias, on only during search
Nen enref searchb vdd vdd pmos_lvt l=20n nfin=2
Rpre enref nref {20k*rfac}
Nref nref nref vss vss nmos_lvt l=40n nfin=4 $ 20 uA
Nrefp pref nref vss vss nmos_lvt l=40n nfin=4
Nprd pref pref vdd vdd pmos_lvt l=40n nfin=4

* tail follower: drives nb_band to nb_raw in search
* The ring runs on the capacitor node while search counts, so a band step must settle in 8 cycles.
Ntailn tailn pref vdd vdd pmos_lvt l=40n nfin=80 $ 400 uA: 50 pF slews a band step in 3 ns
Nin1n dn1 nb_raw tailn vdd pmos_lvt l=100n nfin=160 $ large: offset moves the band current at handover
Nin2n on nb_band tailn vdd pmos_lvt l=100n nfin=160
Nld1n dn1 dn1 vss vss nmos_lvt l=100n nfin=64
Nld2n on dn1 vss vss nmos_lvt l=100n nfin=64
Nswn1 on search nb_band vss nmos_lvt l=20n nfin=16 $ open outside search: the OTA's leakage stays off Rslew
Nswn2 on searchb nb_band vdd pmos_lvt l=20n nfin=16

* head follower: drives pb_band to pb_raw in search
Ntailp tailp pref vdd vdd pmos_lvt l=40n nfin=80
Nin1p dp1 pb_raw tailp vdd pmos_lvt l=100n nfin=160
Nin2p op pb_band tailp vdd pmos_lvt l=100n nfin=160
Nld1p dp1 dp1 vss vss nmos_lvt l=100n nfin=64
Nld2p op dp1 vss vss nmos_lvt l=100n nfin=64
Nswp1 op search pb_band vss nmos_lvt l=20n nfin=16
Nswp2 op searchb pb_band vdd pmos_lvt l=20n nfin=16

Csearchb searchb vss {cwire}
Cpb_raw pb_raw vss {cwire}
Cenref enref vss {cwire}
Cnref nref vss {cwire}
Cpref pref vss {cwire}
Ctailn tailn vss {cwire}
Cdn1 dn1 vss {cwire}
Con on vss {cwire}
Ctailp tailp vss {cwire}
Cdp1 dp1 vss {cwire}
Cop op vss {cwire}
.ends slew_rc
