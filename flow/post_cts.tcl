# setup and hold repair with the tree built
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
