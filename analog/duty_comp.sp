* duty_comp: static comparator of one phase average against the duty threshold
.subckt duty_comp avg vth pbias q vdd vss

* input pair and tail, avg on the output side
Ntail tail pbias vdd vdd pmos_lvt l=80n nfin=2 $ twice the bias diode, and static, so no kickback on the averager
Navg right avg tail vdd pmos_lvt l=80n nfin=8 $ 80 nm, 8 fins: 7.5 mV offset sigma against 7 mV for 1 % of duty
Nvth left vth tail vdd pmos_lvt l=80n nfin=8 $ as above
Nmirror left left vss vss nmos_lvt l=80n nfin=1
Nload right left vss vss nmos_lvt l=80n nfin=1

* second stage, balanced: twice the mirror against twice the diode, so its output sits mid-rail at zero input
Nsecond out right vss vss nmos_lvt l=80n nfin=2
Nsource out pbias vdd vdd pmos_lvt l=80n nfin=2

* q is high when avg is under vth, that is when the duty is above the threshold
Npout q out vdd vdd pmos_lvt l=20n nfin=1
Nnout q out vss vss nmos_lvt l=20n nfin=1

Ctail tail vss {cwire}
Cleft left vss {cwire}
Cright right vss {cwire}
Cout out vss {cwire}
.ends duty_comp
