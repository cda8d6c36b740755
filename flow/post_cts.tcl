# Port budgets against the built tree, then the timing repair that the clock tree step skipped

set ::clock_tree_built 1
source $::env(TUNVIK_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
