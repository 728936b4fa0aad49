* wcomp: window comparator on vctl with self-biased tails
.subckt wcomp vctl vl vh hi lo vdd vss

* high side, nmos pair, tail biased from vl
Nht htail vl vss vss nmos_lvt l=40n nfin=2 $ a few uA from the 0.4 vdd tap
Nh1 hmir vctl htail vss nmos_lvt l=20n nfin=2
Nh2 hout vh htail vss nmos_lvt l=20n nfin=2
Nhl1 hmir hmir vdd vdd pmos_lvt l=40n nfin=4
Nhl2 hout hmir vdd vdd pmos_lvt l=40n nfin=4
Nhk1 hkeep hmir vdd vdd pmos_lvt l=40n nfin=1 $ a quarter of the branch current sets the hysteresis
Nhk2 hout houtb hkeep vdd pmos_lvt l=20n nfin=1
Nhi1 houtb hout vdd vdd pmos_lvt l=20n nfin=1
Nhi2 houtb hout vss vss nmos_lvt l=20n nfin=1
Nhi3 hi houtb vdd vdd pmos_lvt l=20n nfin=1
Nhi4 hi houtb vss vss nmos_lvt l=20n nfin=1

* low side, pmos pair, tail biased from vh
Nlt ltail vh vdd vdd pmos_lvt l=40n nfin=2 $ a few uA from the 0.65 vdd tap
Nl1 lmir vctl ltail vdd pmos_lvt l=20n nfin=2
Nl2 lout vl ltail vdd pmos_lvt l=20n nfin=2
Nll1 lmir lmir vss vss nmos_lvt l=40n nfin=4
Nll2 lout lmir vss vss nmos_lvt l=40n nfin=4
Nlk1 lkeep lmir vss vss nmos_lvt l=40n nfin=1 $ a quarter of the branch current sets the hysteresis
Nlk2 lout lo lkeep vss nmos_lvt l=20n nfin=1
Nlo1 lo lout vdd vdd pmos_lvt l=20n nfin=1
Nlo2 lo lout vss vss nmos_lvt l=20n nfin=1

Chtail htail vss {cwire}
Chmir hmir vss {cwire}
Chout hout vss {cwire}
Chkeep hkeep vss {cwire}
Choutb houtb vss {cwire}
Cltail ltail vss {cwire}
Clmir lmir vss {cwire}
Clout lout vss {cwire}
Clkeep lkeep vss {cwire}
.ends wcomp
