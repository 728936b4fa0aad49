# Routed gurnard_ctrl at one library corner, for bench/flow.py

suppress_message STA 1212
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The flops' asynchronous clears are released from clk_ref, so recovery and removal count too.
set sta_recovery_removal_checks_enabled 1

# slack
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== pulse width"
report_check_types -min_pulse_width -digits 4

# electrical checks, the worst pin and then every violator
foreach {name option} {slew -max_slew cap -max_capacitance fanout -max_fanout} {
  puts "== $name"
  report_check_types $option -digits 4
}
foreach {name option} {slew -max_slew cap -max_capacitance fanout -max_fanout} {
  puts "== $name violators"
  report_check_types $option -violators -digits 4
}

puts "== antenna"
check_antennas

# standard cells without fill, decap and tap cells
puts "== cells"
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [string match *WELLTAP* [$master getType]] || [string match DECAP* [$master getName]]} {
    continue
  }
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
puts "cells $count"
puts "cell_area_um2 [format %.3f $area]"
puts "core_area_um2 [format %.3f [expr {[$core dx] * [$core dy] / $units / $units}]]"
puts "== end"

# paths for the reader
puts "\nworst setup paths"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 2
puts "\nworst hold paths"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 2
check_setup -verbose
