# Repair after the clock tree

# Read the constraints again so that port delays follow the built tree
set ::clock_tree_built 1
read_sdc $::env(TC_SEARCH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
