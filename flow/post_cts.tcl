# Port delays now refer to a register at the tree's mean arrival.
set ::clock_tree_built 1
source $::env(PETAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
