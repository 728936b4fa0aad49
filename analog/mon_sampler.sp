* mon_sampler: pulsed set-reset latch that holds one tap of the phase monitor
.subckt mon_sampler d clk q vdd vss

* data complement
Npinvert db d vdd vdd pmos_lvt l=20n nfin=1
Nninvert db d vss vss nmos_lvt l=20n nfin=1

* write stacks on a shared clock foot
Nnset qb d foot vss nmos_lvt l=20n nfin=2 $ two fins: overpowers the latch
Nnreset q db foot vss nmos_lvt l=20n nfin=2 $ two fins: as above
Nnclock foot clk vss vss nmos_lvt l=20n nfin=3 $ three fins: carries either stack

* latch
Nplatchq q qb vdd vdd pmos_lvt l=60n nfin=1 $ 60 nm: weak pull-up, so a write stack wins
Nnlatchq q qb vss vss nmos_lvt l=20n nfin=1
Nplatchqb qb q vdd vdd pmos_lvt l=60n nfin=1 $ 60 nm: as above
Nnlatchqb qb q vss vss nmos_lvt l=20n nfin=1

Cdb db vss {cwire}
Cfoot foot vss {cwire}
Cqb qb vss {cwire}
.ends mon_sampler
