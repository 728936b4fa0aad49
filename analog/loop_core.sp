* loop_core: detector, pump, filter, bias, band current, comparator and monitor
.subckt loop_core ref band0 band1 band2 band3 search cp_en div wc_hi wc_lo
+ mon_q0 mon_q1 mon_q2 mon_q3 mon_q4 mon_q5 mon_q6 mon_q7 mon_lead vctl nbb pbb nf pf vdd vss

* logic and reference inputs, through kit buffers as placed logic would drive them
Xbuf_ref ref vdd vss ref_in BUFx2_ASAP7_75t_L
Xbuf_b0 band0 vdd vss b0 BUFx2_ASAP7_75t_L
Xbuf_b1 band1 vdd vss b1 BUFx2_ASAP7_75t_L
Xbuf_b2 band2 vdd vss b2 BUFx2_ASAP7_75t_L
Xbuf_b3 band3 vdd vss b3 BUFx2_ASAP7_75t_L
Xbuf_search search vdd vss search_in BUFx2_ASAP7_75t_L
Xbuf_en cp_en vdd vss en BUFx2_ASAP7_75t_L

* band current and bias
Xdac b0 b1 b2 b3 nb_raw vdd vss band_dac
Xslew nb_raw nbb pbb search_in vdd vss slew_rc
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd vss bias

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
Cw_pbias pbias_cp vss {cwire}
Cw_nbias nbias_cp vss {cwire}
Cw_vl vl vss {cwire}
Cw_vh vh vss {cwire}
Cw_vpark vpark vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends loop_core
