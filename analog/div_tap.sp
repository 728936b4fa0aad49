* div_tap: small inverter on every phase; the one on p0 clocks the divider
.subckt div_tap in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss {cwire}
.ends div_tap
