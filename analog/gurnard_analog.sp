* gurnard_analog: analog top of the receive clock
.subckt gurnard_analog ref band0 band1 band2 band3 search cp_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ div div4 wc_hi wc_lo mon_q0 mon_q1 mon_q2 mon_q3 mon_q4 mon_q5 mon_q6 mon_q7 mon_lead vctl vdd vss

* logic and reference inputs, through kit buffers as placed logic would drive them
Xbuf_ref vss vdd ref ref_in BUFx2_ASAP7_75t_L
Xbuf_b0 vss vdd band0 b0 BUFx2_ASAP7_75t_L
Xbuf_b1 vss vdd band1 b1 BUFx2_ASAP7_75t_L
Xbuf_b2 vss vdd band2 b2 BUFx2_ASAP7_75t_L
Xbuf_b3 vss vdd band3 b3 BUFx2_ASAP7_75t_L
Xbuf_search vss vdd search search_in BUFx2_ASAP7_75t_L
Xbuf_en vss vdd cp_en en BUFx2_ASAP7_75t_L

* band current and bias
Xdac b0 b1 b2 b3 nb_raw vdd vss band_dac
Xslew nb_raw nb_slew search_in vdd vss slew_rc
Xbias vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vdd vss bias

* oscillator and phase outputs
Xring p0 p1 p2 p3 p4 p5 p6 p7 nb vdd vss ring
Xout0 p0 ph0 vdd vss outbuf
Xout1 p1 ph1 vdd vss outbuf
Xout2 p2 ph2 vdd vss outbuf
Xout3 p3 ph3 vdd vss outbuf
Xout4 p4 ph4 vdd vss outbuf
Xout5 p5 ph5 vdd vss outbuf
Xout6 p6 ph6 vdd vss outbuf
Xout7 p7 ph7 vdd vss outbuf

* feedback divider
Xdiv p0 div4 div vdd vss divider

* detector, pump and filter
Xpfd ref_in div en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctl vpark search_in nbias_cp pbias_cp vdd vss cp
Xfilter vctl vss loop_filter
Xwcomp vctl vl vh wc_hi wc_lo vdd vss wcomp

* phase monitor
Xmon up dn mon_q0 mon_q1 mon_q2 mon_q3 mon_q4 mon_q5 mon_q6 mon_q7 mon_lead vdd vss monitor

* wire loads
Cw_ref_in ref_in vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_search search_in vss {cwire}
Cw_en en vss {cwire}
Cw_nb_raw nb_raw vss {cwire}
Cw_nb_slew nb_slew vss {cwire}
Cw_nb nb vss {cwire}
Cw_pbias pbias_cp vss {cwire}
Cw_nbias nbias_cp vss {cwire}
Cw_vl vl vss {cwire}
Cw_vh vh vss {cwire}
Cw_vpark vpark vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends
