# Read the SDC again on the built tree, so that the port budgets follow it, then repair.
set ::clock_tree_built 1
source $::env(KAPSEG_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
