* duty_tap: tap inverter and two-pole averager on one lane phase
.subckt duty_tap in avg vdd vss
Np tap in vdd vdd pmos_lvt l=20n nfin=3 $ 3 and 2 fins trip within 13 mV of mid-rail over the corners, one and one 7 to 18 mV under it
Nn tap in vss vss nmos_lvt l=20n nfin=2
Rfirst tap mid {125k*rfac}
Cfirst mid vss {10f*cfac} $ 1.25 ns: 47 mV of ripple at 3 GHz
Rsecond mid avg {500k*rfac} $ light on the first pole, so the slow time constant stays near 4.4 ns
Csecond avg vss {5f*cfac} $ 2.5 ns: ripple under 1 mV
Ctap tap vss {cwire}
Cmid mid vss {cwire}
.ends duty_tap
