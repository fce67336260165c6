# Repair after the clock tree

# Time the ports against the built tree before repair
set ::clock_tree_built 1
source $::env(FERRY_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
