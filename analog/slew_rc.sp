* slew_rc: band current slew filter with search bypass
.subckt slew_rc nb_raw nb_slew search vdd vss
Rslew nb_raw nb_slew {160k*rfac}
Cslew nb_slew vss {50p*cfac}
Nbypass nb_raw search nb_slew vss nmos_lvt l=20n nfin=8 $ low on-resistance against 50 pF during search
.ends slew_rc
