* mon_gate: start, sample pulse and arbiter of the phase monitor
.subckt mon_gate up dn start clk first vdd vss

* start: up or dn
Npstart1 norup up vdd vdd pmos_lvt l=20n nfin=1
Npstart2 startb dn norup vdd pmos_lvt l=20n nfin=1
Npstart3 nordn dn vdd vdd pmos_lvt l=20n nfin=1 $ mirror stack: up and dn see the same position
Npstart4 startb up nordn vdd pmos_lvt l=20n nfin=1
Nnstart1 startb up vss vss nmos_lvt l=20n nfin=1
Nnstart2 startb dn vss vss nmos_lvt l=20n nfin=1

* launch delay
Nplaunch1 launch1 startb vdd vdd pmos_lvt l=20n nfin=3 $ three fins: a short delay that sets the zero-skew offset
Nnlaunch1 launch1 startb vss vss nmos_lvt l=20n nfin=3 $ three fins: as above
Nplaunch2 launch2 launch1 vdd vdd pmos_lvt l=20n nfin=3 $ three fins: as above
Nnlaunch2 launch2 launch1 vss vss nmos_lvt l=20n nfin=3 $ three fins: as above
Nplaunch3 start launch2 vdd vdd pmos_lvt l=20n nfin=2 $ two fins: drives the line
Nnlaunch3 start launch2 vss vss nmos_lvt l=20n nfin=2 $ two fins: as above

* stop: up and dn
Npstop1 stopb up vdd vdd pmos_lvt l=20n nfin=1
Npstop2 stopb dn vdd vdd pmos_lvt l=20n nfin=1
Nnstop1 stopb up nandup vss nmos_lvt l=20n nfin=1
Nnstop2 nandup dn vss vss nmos_lvt l=20n nfin=1
Nnstop3 stopb dn nanddn vss nmos_lvt l=20n nfin=1 $ mirror stack: up and dn see the same position
Nnstop4 nanddn up vss vss nmos_lvt l=20n nfin=1

* pulse width delay
Npdelay1 delay stopb vdd vdd pmos_lvt l=20n nfin=1
Nndelay1 delay stopb vss vss nmos_lvt l=20n nfin=1
Npdelay2 lateb delay vdd vdd pmos_lvt l=20n nfin=2 $ two fins: the pulse must end well before the detector resets
Nndelay2 lateb delay vss vss nmos_lvt l=20n nfin=2 $ two fins: as above

* sample pulse on the second rise
Nppulse1 clkb up vdd vdd pmos_lvt l=20n nfin=2 $ two fins: ends the pulse quickly
Nppulse2 clkb dn vdd vdd pmos_lvt l=20n nfin=2 $ two fins: as above
Nppulse3 clkb lateb vdd vdd pmos_lvt l=20n nfin=2 $ two fins: as above
Nnpulse1 clkb up pulseup vss nmos_lvt l=20n nfin=2 $ two fins: stack of three
Nnpulse2 pulseup dn pulsefoot vss nmos_lvt l=20n nfin=2 $ two fins: as above
Nnpulse3 clkb dn pulsedn vss nmos_lvt l=20n nfin=2 $ mirror stack: up and dn see the same position
Nnpulse4 pulsedn up pulsefoot vss nmos_lvt l=20n nfin=2 $ two fins: as above
Nnpulse5 pulsefoot lateb vss vss nmos_lvt l=20n nfin=4 $ four fins: carries both stacks
Npclock clk clkb vdd vdd pmos_lvt l=20n nfin=6 $ six fins: nine sampler feet
Nnclock clk clkb vss vss nmos_lvt l=20n nfin=3 $ three fins: ends the pulse quickly

* arbiter: first stays high when up rose first
Nparb1 upfirstb up vdd vdd pmos_lvt l=20n nfin=1
Nparb2 upfirstb first vdd vdd pmos_lvt l=20n nfin=1
Nnarb1 upfirstb up arbup vss nmos_lvt l=20n nfin=1
Nnarb2 arbup first vss vss nmos_lvt l=20n nfin=1
Nparb3 first dn vdd vdd pmos_lvt l=20n nfin=1
Nparb4 first upfirstb vdd vdd pmos_lvt l=20n nfin=1
Nnarb3 first dn arbdn vss nmos_lvt l=20n nfin=1
Nnarb4 arbdn upfirstb vss vss nmos_lvt l=20n nfin=1

Cnorup norup vss {cwire}
Cnordn nordn vss {cwire}
Cstartb startb vss {cwire}
Claunch1 launch1 vss {cwire}
Claunch2 launch2 vss {cwire}
Cstopb stopb vss {cwire}
Cnandup nandup vss {cwire}
Cnanddn nanddn vss {cwire}
Cdelay delay vss {cwire}
Clateb lateb vss {cwire}
Cpulseup pulseup vss {cwire}
Cpulsedn pulsedn vss {cwire}
Cpulsefoot pulsefoot vss {cwire}
Cclkb clkb vss {cwire}
Cupfirstb upfirstb vss {cwire}
Carbup arbup vss {cwire}
Carbdn arbdn vss {cwire}
.ends mon_gate
