# Timing repair on the built tree

# Reread the constraints, so that port delays count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(TXCLK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
