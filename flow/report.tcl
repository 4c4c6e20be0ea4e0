# worst slack of the routed design at each corner, with the committed SDC and the flow's parasitics
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
  set corner_setup [worst_slack -max -corner $corner]
  set corner_hold [worst_slack -min -corner $corner]
  puts "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  if {abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6} {
    error "no timed path at $corner"
  }
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  lappend setup $corner_setup
  lappend hold $corner_hold
}

# electrical rules
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical violations $electrical, routing violations $::env(ROUTING_VIOLATIONS)"

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$electrical + $::env(ROUTING_VIOLATIONS)}]"
