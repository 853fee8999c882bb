# Timing repair after the clock tree

# read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(TAUWAKE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
