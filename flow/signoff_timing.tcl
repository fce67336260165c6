# Ferry-TXclock routed block at one corner

# Read the corner's views and the routed block
foreach library $::env(FERRY_LIBERTY) {
    read_liberty $library
}
read_db $::env(FERRY_ODB)
set ::clock_tree_built 1
read_sdc $::env(FERRY_SDC)
read_spef $::env(FERRY_SPEF)

# Derate every cell and net 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the corner's units and worst slacks
puts "ferry corner $::env(FERRY_CORNER)"
report_units
puts "ferry setup"
report_worst_slack -max -digits 3
puts "ferry hold"
report_worst_slack -min -digits 3

# Count the electrical rule violations
puts "ferry max_slew_violations [sta::max_slew_violation_count]"
puts "ferry max_capacitance_violations [sta::max_capacitance_violation_count]"

# Check the antenna rule on the routed nets
puts "ferry antenna"
check_antennas

# Keep the worst paths for the reader
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
puts "ferry done"
