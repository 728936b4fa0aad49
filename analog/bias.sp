* bias: fine V-to-I, window ladder, park buffer and pump reference
.subckt bias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd vss

* reference core
* A beta multiplier: the current is the Vgs difference of Nra and Nrb over Rref, with no term in VDD.
* Rref is of the loop filter's resistor type, so the pump current times the filter resistance does
* not follow rfac.
Nra ra ra vss vss nmos_lvt l=40n nfin=2
Nrb rb ra rs vss nmos_lvt l=40n nfin=32 $ 16 times Nra: weak inversion, 0.1 V across Rref
Rref rs vss {21k*rfac}
Npa ra rgate vdd vdd pmos_lvt l=40n nfin=4
Npb rb rgate vdd vdd pmos_lvt l=40n nfin=4

* reference amplifier
* It holds rb at ra, so both pmos sources and Nrb see drain voltages that do not move with VDD.
Nrtail rtail ra vss vss nmos_lvt l=40n nfin=2
Nrin1 rdiode rb rtail vss nmos_lvt l=40n nfin=16
Nrin2 rgate ra rtail vss nmos_lvt l=40n nfin=16
Nrld1 rdiode rdiode vdd vdd pmos_lvt l=40n nfin=4 $ density of Npa: rgate sits at the diode level
Nrld2 rgate rdiode vdd vdd pmos_lvt l=40n nfin=4

* The dominant pole must be on rgate. The amplifier also sees ra through a fast path of positive
* feedback (Npa into the Nra diode), and with a Miller capacitor on rb instead the loop oscillated.
Crhold rgate vdd {2p*cfac}

* reference start-up
* Without it the core can rest with no current. Nkick pulls rgate down while ra is low, and Nsense
* shuts it off once ra nears its working level.
Rstart vdd kick {2000k*rfac}
Nsense kick ra vss vss nmos_lvt l=40n nfin=1
Nkick rgate kick vss vss nmos_lvt l=40n nfin=1

* pump references
* The beta multiplier's current rises with temperature and the Vgs/R loop's falls. With a third from
* the first and two thirds from the second, the pump rises about 2 % from -40 to 125 C, which offsets
* the mean fall of the ring's Kvco.
Npref nbias_cp rgate vdd vdd pmos_lvt l=40n nfin=2 $ 2.5 uA, a third of the diode's current
Npvc nbias_cp vgate vdd vdd pmos_lvt l=40n nfin=4 $ twice a loop branch: 5 uA
Nncp nbias_cp nbias_cp vss vss nmos_lvt l=40n nfin=3 $ 7.5 uA keeps 2.5 uA a fin, so the pump's mirrors keep their ratios
Nmcp pbias_cp nbias_cp vss vss nmos_lvt l=40n nfin=2
Npcp pbias_cp pbias_cp vdd vdd pmos_lvt l=40n nfin=2

* Vgs/R loop
* The amplifier holds vb at va, so Rvg carries the Vgs of Nvg. We built it like the core and not like
* band_dac's loop, whose output copy sees a source-drain voltage that follows VDD while its diode's
* does not. That moved the reference by 1.5 % over VDD -5 to +5 % at ss -40 C. Here the branches and
* the copy all have their drains near 0.3 V.
Npv1 va vgate vdd vdd pmos_lvt l=40n nfin=2 $ 2.5 uA a branch
Npv2 vb vgate vdd vdd pmos_lvt l=40n nfin=2 $ equal to Npv1, so Rvg carries the branch current
Nvg va va vss vss nmos_lvt l=40n nfin=4 $ low density: its Vgs falls fast enough to offset the beta multiplier
Rvg vb vss {103.5k*rfac} $ the filter's resistor type, trimmed for 14.9 uA in the pump at tt 25 C

* Vgs/R amplifier
Nvtail vtail va vss vss nmos_lvt l=40n nfin=4 $ density of Nvg: 2.5 uA
Nvin1 vdiode vb vtail vss nmos_lvt l=40n nfin=16 $ the core's pair: its 7.5 mV of offset sigma is about 3.5 % of the loop current
Nvin2 vgate va vtail vss nmos_lvt l=40n nfin=16
Nvld1 vdiode vdiode vdd vdd pmos_lvt l=40n nfin=2 $ density of Npv1 and Npv2
Nvld2 vgate vdiode vdd vdd pmos_lvt l=40n nfin=2 $ vgate sits at the diode level
Cvhold vgate vdd {2p*cfac} $ dominant pole on vgate, as in the core

* Vgs/R start-up
Rvstart vdd vkick {2000k*rfac} $ as in the core: 0.35 uA
Nvsense vkick va vss vss nmos_lvt l=40n nfin=1 $ one fin: with two it let go early and the start at ss 125 C took 510 ns
Nvkick vgate vkick vss vss nmos_lvt l=40n nfin=1 $ as in the core

Cva va vss {cwire}
Cvb vb vss {cwire}
Cvgate vgate vss {cwire}
Cvtail vtail vss {cwire}
Cvdiode vdiode vss {cwire}
Cvkick vkick vss {cwire}

Cra ra vss {cwire}
Crb rb vss {cwire}
Crs rs vss {cwire}
Ckick kick vss {cwire}
Crgate rgate vss {cwire}
Crtail rtail vss {cwire}
Crdiode rdiode vss {cwire}

* fine V-to-I
* It runs at 48 times the current that a single diode would need, so its noise at nf and pf is low.
Nfine pf vctl src vss nmos_lvt l=40n nfin=768 $ wide: low gate drive at the bottom of the range
Rfine src vss {562.5*rfac}
Npf pf pf vdd vdd pmos_lvt l=80n nfin=256 $ 80 nm: the fine heads' length, drain room for Nfine
Npcopy nf pf vdd vdd pmos_lvt l=80n nfin=256
Nnf nf nf vss vss nmos_lvt l=80n nfin=256 $ 80 nm: the fine tails' length

* window ladder
Rladder1 vdd vh {350k*rfac}
Rladder2 vh park_ref {212.5k*rfac}
Rladder3 park_ref vl {37.5k*rfac}
Rladder4 vl vss {400k*rfac}

* park buffer, first stage
* The park switch puts the whole loop filter on vpark, so vpark comes from a two-stage buffer and the
* ladder only sees its input gate.
Nbtail btail pbias_cp vdd vdd pmos_lvt l=40n nfin=8 $ 20 uA
Nbin1 bout park_ref btail vdd pmos_lvt l=40n nfin=16
Nbin2 bdiode vpark btail vdd pmos_lvt l=40n nfin=16
Nbld1 bout bdiode vss vss nmos_lvt l=40n nfin=8 $ low density: drain room for the pair at ss
Nbld2 bdiode bdiode vss vss nmos_lvt l=40n nfin=8

* park buffer, output stage
Nbsink vpark bout vss vss nmos_lvt l=40n nfin=96 $ load density: no systematic offset
Nbsource vpark pbias_cp vdd vdd pmos_lvt l=40n nfin=48 $ 120 uA: charges C2 from a start at 0 V
Cbmiller bout bzero {0.3p*cfac}
Rbzero bzero vpark {1k*rfac}

Cpark_ref park_ref vss {cwire}
Cbtail btail vss {cwire}
Cbout bout vss {cwire}
Cbdiode bdiode vss {cwire}
Cbzero bzero vss {cwire}

Csrc src vss {cwire}
.ends bias
