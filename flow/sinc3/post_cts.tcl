# read the constraints again with the tree built, then repair setup and hold at both libraries
set ::clock_tree_built 1
source $::env(SINC3_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
