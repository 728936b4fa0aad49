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
* The reference runs from VDD through Rpre, so the tails carry 0.8 to 1.0 mA at ss 125 C and about
* twice that at ff -40 C, where the followers are faster than they need to be.
Nen enref searchb vdd vdd pmos_lvt l=20n nfin=4
Rpre enref nref {14k*rfac}
Nref nref nref vss vss nmos_lvt l=100n nfin=12 $ 2 uA a fin, as the tails
Noffref nref searchb vss vss nmos_lvt l=20n nfin=1
Nrefp pref nref vss vss nmos_lvt l=100n nfin=12
Nprd pref pref vdd vdd pmos_lvt l=100n nfin=12
Noffp pref search vdd vdd pmos_lvt l=20n nfin=2

* Both followers are single-stage OTAs with the 50 pF as their only slow pole, so they need no
* compensation. Their settling is linear for most of a band step, so the tail current is set by gm
* (band 15 to 0 within 8 cycles at ss 125 C) and not by slew. Offset sigma with sigvt of 30 mV is
* given beside each pair and load, and the load's share is referred to the input by gm_load/gm_in
* (about 1 and 0.85). The 5T output also carries a systematic offset of up to 3.6 mV at ss 125 C,
* because the output sits up to 0.1 V away from the load's diode node (doc/notes/slew-follower-offset.md).

* tail follower: drives nb_band to nb_raw in search
* An nmos pair, since a pmos pair's tail has under 0.03 V at band 15 at ss 125 C.
Ntailn tailn nref vss vss nmos_lvt l=100n nfin=600 $ 50 times the reference, wide for room at band 0
Nin1n dn1 nb_raw tailn vss nmos_lvt l=100n nfin=2880 $ weak inversion for gm; pair sigma 0.35 mV
Nin2n on nb_band tailn vss nmos_lvt l=100n nfin=2880
Nld1n dn1 dn1 vdd vdd pmos_lvt l=200n nfin=2048 $ weak inversion: output room at band 15; pair sigma 0.30 mV, in all 0.46 mV
Nld2n on dn1 vdd vdd pmos_lvt l=200n nfin=2048
Noffn dn1 search vdd vdd pmos_lvt l=20n nfin=2

* head follower: drives pb_band to pb_raw in search
* A pmos pair, since pb_band falls to 0.18 V at band 15 at ss 125 C.
Ntailp tailp pref vdd vdd pmos_lvt l=100n nfin=800 $ 67 times the reference
Nin1p dp1 pb_raw tailp vdd pmos_lvt l=100n nfin=3840 $ weak inversion for gm; pair sigma 0.31 mV
Nin2p op pb_band tailp vdd pmos_lvt l=100n nfin=3840
Nld1p dp1 dp1 vss vss nmos_lvt l=100n nfin=4096 $ low density: dp1 near the middle of pb_band's range; pair sigma 0.30 mV, in all 0.40 mV
Nld2p op dp1 vss vss nmos_lvt l=100n nfin=4096
Noffdp dp1 searchb vss vss nmos_lvt l=20n nfin=2

* output switches
* Each OTA output is parked on its raw node outside search, so the open switch has no voltage across
* it and leaks nothing through Rslew. Parked on nothing, 16-fin switches offset nb_band by 10 mV at
* ss 125 C. The switches are wide because at 16 fins their drop limited the slew to about 5 mV/ns.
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
.ends slew_rc
