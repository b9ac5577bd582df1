# ============================================================================
# slack.tcl  routed cedstore_ctrl timed with one library
# ============================================================================

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc flow/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -unconstrained -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "library = [file tail $::env(FLOW_LIB)]"
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "timed_paths = [llength [find_timing_paths -path_delay min_max -group_path_count 100 -endpoint_path_count 10]]"
