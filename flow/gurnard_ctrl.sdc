# gurnard_ctrl constraints (asap7: ps and fF)

current_design gurnard_ctrl

# clk_ref at the fastest reference, 281.25 MHz, with the period rounded down to whole ps
set ref_period 3555
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# div4 runs at a quarter of the ring's fastest frequency at ff -40 C, 9.38 GHz in the div bench of
# the clean-clone CI run of c03e6aa (schematic), so at 2.34 GHz.
# The TSPC divider's duty is not measured, so we assume 40/60 either way. The flow times a 40 %
# high phase, and the flow bench times again with DIV4_HIGH_SHARE = 0.6 for the short low phase,
# so the minimum pulse width check sees both worst pulses. A second clock on the port would stop
# the tree builder (CTS-0114).
set div4_period 420
set div4_high_share 0.4
if {[info exists ::env(DIV4_HIGH_SHARE)]} {
  set div4_high_share $::env(DIV4_HIGH_SHARE)
}
create_clock -name div4 -period $div4_period -waveform [list 0 [expr {$div4_high_share * $div4_period}]] \
  [get_ports div4]

# The Gray count crosses into clk_ref through sync2, and reset release reaches the div4 flops
# unsynchronised, which is safe because the first count from zero changes one bit only.
set_clock_groups -asynchronous -group clk_ref -group div4

set_clock_uncertainty -setup 20 [get_clocks clk_ref]
set_clock_uncertainty -hold 10 [get_clocks clk_ref]
set_clock_uncertainty -setup 10 [get_clocks div4]
set_clock_uncertainty -hold 5 [get_clocks div4]

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 5 [all_outputs]
set_max_fanout 16 [current_design]

# register bus, from and to a master on clk_ref
set bus_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set_input_delay -clock clk_ref -max [expr {0.4 * $ref_period}] $bus_inputs
set_input_delay -clock clk_ref -min 50 $bus_inputs
set_output_delay -clock clk_ref -max [expr {0.4 * $ref_period}] [get_ports {prdata[*]}]
set_output_delay -clock clk_ref -min 0 [get_ports {prdata[*]}]

# outputs to the analog top, each through a kit buffer and a short route
set analog_outputs [get_ports {band[*] search cp_en lock lol oor}]
set_output_delay -clock clk_ref -max 1000 $analog_outputs
set_output_delay -clock clk_ref -min 0 $analog_outputs

# The comparator and monitor inputs are asynchronous and each enters a two-flop synchroniser.
set_false_path -from [get_ports {wc_hi wc_lo mon_q[*] mon_lead}]

# rst_n asserts asynchronously and is released through two flops on clk_ref.
set_false_path -from [get_ports rst_n]
