# ============================================================
# post_cts.tcl: port budgets on the built tree, then repair
# ============================================================

# SDC_FILE is unset by this stage
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
