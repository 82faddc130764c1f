set ::clock_tree_built 1
source $::env(KOBWAKE_SDC)
set_propagated_clock [all_clocks]

# loads set by the sdc count only once parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
