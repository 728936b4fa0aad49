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
* The reference runs from VDD through Rpre. Sized for ss 125 C, it gives the followers 1.7 to 1.8 mA
* together there and about 3 mA at ff -40 C, where they settle faster than they need to.
Nen enref searchb vdd vdd pmos_lvt l=20n nfin=4
Rpre enref nref {14k*rfac}
Nref nref nref vss vss nmos_lvt l=100n nfin=12 $ 100 nm: the tails' length
Noffref nref searchb vss vss nmos_lvt l=20n nfin=1
Nrefp pref nref vss vss nmos_lvt l=100n nfin=12
Nprd pref pref vdd vdd pmos_lvt l=100n nfin=12
Noffp pref search vdd vdd pmos_lvt l=20n nfin=2

* Both followers are single-stage OTAs whose only slow pole is the 50 pF, so they need no
* compensation. Most of a band step settles linearly, so gm and not slew sets the tail current (band
* 15 to 0 within 8 cycles at ss 125 C). The offset sigma beside each pair and load uses sigvt = 30 mV,
* with the load referred to the input by gm_load/gm_in. Note that the 5T output also carries a
* systematic offset of up to 4.7 mV, because it sits up to 0.1 V from the load's diode node
* (doc/notes/slew-followers.md).

* tail follower: drives nb_band to nb_raw in search
* An nmos pair, since a pmos pair's tail would have under 0.03 V at band 15 at ss 125 C.
Ntailn tailn nref vss vss nmos_lvt l=100n nfin=600 $ 0.7 mA at ss 125 C, wide for drain room at band 0
Nin1n dn1 nb_raw tailn vss nmos_lvt l=100n nfin=2880 $ weak inversion for gm/I; pair sigma 0.35 mV
Nin2n on nb_band tailn vss nmos_lvt l=100n nfin=2880
Nld1n dn1 dn1 hn vdd pmos_lvt l=200n nfin=2048 $ 0.30 mV times 0.62 for gm_load/gm_in, 0.40 mV in all
Nld2n on dn1 hn vdd pmos_lvt l=200n nfin=2048
* Without it the follower leaks 1.9 uA (ss 125 C) to 3.5 uA (ff 125 C) through its parked output into the
* DAC's diode. The 40 nm header cuts that to 0.6 to 0.8 uA for 33 mV of the loads' room at band 15.
Nhdn hn searchb vdd vdd pmos_lvt l=40n nfin=384

* head follower: drives pb_band to pb_raw in search
* A pmos pair, since pb_band falls to 0.17 V at band 15 at ss.
Ntailp tailp pref vdd vdd pmos_lvt l=100n nfin=800 $ 1.0 mA at ss 125 C, for the heads' tighter tolerance
Nin1p dp1 pb_raw tailp vdd pmos_lvt l=100n nfin=3840 $ weak inversion for gm/I; pair sigma 0.31 mV
Nin2p op pb_band tailp vdd pmos_lvt l=100n nfin=3840
Nld1p dp1 dp1 fp vss nmos_lvt l=100n nfin=4096 $ dp1 mid-range, 0.30 mV times 1.26, 0.48 mV in all
Nld2p op dp1 fp vss nmos_lvt l=100n nfin=4096
Nftp fp search vss vss nmos_lvt l=40n nfin=384 $ as the header above

* output switches
* Outside search each OTA output is parked on its raw node, so the open switch has no voltage across
* it and leaks nothing through Rslew (16-fin switches left floating put nb_band 10 mV high at ss
* 125 C). The switches are wide because at 16 fins their drop held the slew to about 5 mV/ns.
Nswn1 on search nb_band vss nmos_lvt l=20n nfin=96
Nswn2 on searchb nb_band vdd pmos_lvt l=20n nfin=96
Nswp1 op search pb_band vss nmos_lvt l=20n nfin=96
Nswp2 op searchb pb_band vdd pmos_lvt l=20n nfin=96
Nparkn1 on searchb nb_raw vss nmos_lvt l=20n nfin=4
Nparkn2 on search nb_raw vdd pmos_lvt l=20n nfin=4
Nparkp1 op searchb pb_raw vss nmos_lvt l=20n nfin=4
Nparkp2 op search pb_raw vdd pmos_lvt l=20n nfin=4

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
Chn hn vss {cwire}
Cfp fp vss {cwire}
.ends slew_rc
