# Geosyn calibration logic, routed timing at one corner

set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# Load the routed design
read_liberty $::env(TIMING_LIB)
read_verilog $results/6_final.v
link_design geosyn_cal
read_spef $results/6_final.spef

# Read the constraints with the tree built
# The SDC sets the 5% derates, and its port budgets need the parasitics
# already read.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# Check the constraints
# An unconstrained endpoint or an unclocked register would leave paths
# untimed, so either one fails the corner.
if {![check_setup -verbose]} {
    puts "error: check_setup found issues at the $corner corner"
    exit 1
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators

# Print the corner's figures
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "error: no $name path was timed at the $corner corner"
        exit 1
    }
}
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
exit 0
