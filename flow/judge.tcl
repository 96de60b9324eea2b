# ============================================================
# judge.tcl: routed lane_logic timed at one corner
# ============================================================

foreach name {LANE_RESULTS LANE_LIB LANE_FLOW} {
  if {![info exists ::env($name)]} {
    error "judge: $name is not set"
  }
}
set results $::env(LANE_RESULTS)

# Design, one Liberty, routed parasitics, the project's SDC on the built tree
read_liberty $::env(LANE_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] lane_logic.sdc]
set_propagated_clock [all_clocks]

# The SDC's port loads are timed only once the parasitics are read again
read_spef $results/6_final.spef

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Constraints as read
puts "--- check_setup"
check_setup -verbose
puts "--- end check_setup"

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "--- slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "--- end slack"
