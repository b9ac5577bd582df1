# ============================================================================
# antenna.tcl  antenna check of the routed cedstore_ctrl
# ============================================================================

read_db $::env(FLOW_RESULTS)/6_final.odb
puts "antenna_violations = [check_antennas -verbose]"
