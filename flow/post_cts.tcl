# port delays follow the built tree, so timing is repaired after the constraints are read again
set ::clock_tree_built 1
source $::env(SKEWRING_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
