define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast} { read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef }
foreach {side factor} {early 0.95 late 1.05} {
  set_timing_derate -$side -cell_delay $factor
  set_timing_derate -$side -net_delay $factor
}

foreach corner {slow fast} {
  puts "flow_figure setup_$corner [worst_slack -corner $corner -max]"
  puts "flow_figure hold_$corner [worst_slack -corner $corner -min]"
}
puts "flow_figure antenna [check_antennas]"

# signal nets with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "flow_figure unrouted $unrouted"
