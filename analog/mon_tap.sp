* mon_tap: one non-inverting step of the phase monitor's delay line
.subckt mon_tap in out vdd vss
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1
Npsecond out mid vdd vdd pmos_lvt l=20n nfin=2 $ two fins: next tap and a sampler
Nnsecond out mid vss vss nmos_lvt l=20n nfin=2 $ two fins: as above
Cmid mid vss {cwire}
.ends mon_tap
