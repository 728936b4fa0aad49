gurnard_cosim smoke test: band search steps down from band 15 with div4 at 1.2 GHz
* Run from the project root after rtl/build_cosim.sh: ngspice -b tests/cases/cosim_smoke.cir

.param vdd=0.7 fdiv4=1.2e9

* clocks and reset, 30 ps edges
vclk  clk_ref 0 pulse(0 {vdd} 0 30p 30p {2n-30p} 4n)
vdiv4 div4    0 pulse(0 {vdd} 100p 30p 30p {0.5/fdiv4-30p} {1/fdiv4})
vrst  rst_n   0 pwl(0 0 20n 0 20.03n {vdd})
vone  one     0 {vdd}
vzero zero    0 0

abridge_in [clk_ref rst_n div4 one zero] [d_clk d_rst d_div4 d_one d_zero] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* d_cosim takes the bus and then din, each vector MSB first
* bus: pwdata[7:0] pwrite penable psel paddr[3:0], idle
* din: manual_band[3:0] manual_band_en track_en auto_restart enable mon_lead mon_q[7:0] wc_lo wc_hi div4 rst_n clk_ref
acosim [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+       d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+       d_zero d_zero d_zero d_zero d_zero d_one d_zero d_one
+       d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+       d_zero d_zero d_div4 d_rst d_clk]
+      [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+       d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_st2 d_st1 d_st0 d_oor d_lol d_lock d_cp_en d_search
+       d_b3 d_b2 d_b1 d_b0] gurnard_logic
.model gurnard_logic d_cosim simulation="build/cosim/gurnard_cosim.so"

abridge_out [d_b3 d_b2 d_b1 d_b0 d_search d_cp_en d_lock d_lol d_oor d_st2 d_st1 d_st0]
+           [b3 b2 b1 b0 search cp_en lock lol oor st2 st1 st0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

bband  band  0 v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
bstate state 0 v = v(st0) + 2*v(st1) + 4*v(st2)

.control
tran 10p 7.2u 0 50p
meas tran band_at_1us find v(band) at=1u
meas tran search_end_us when v(search)=0.5 fall=1
meas tran band_at_acquire find v(band) at=3u
meas tran state_at_acquire find v(state) at=3u
meas tran lol_rise_us when v(lol)=0.5 rise=1
meas tran state_end find v(state) at=7.1u
let search_end_us = search_end_us * 1e6
let lol_rise_us = lol_rise_us * 1e6
print band_at_1us search_end_us band_at_acquire state_at_acquire lol_rise_us state_end
.endc
.end
