# Port budgets against the built tree, then the timing repair that SKIP_CTS_REPAIR_TIMING left out

set ::clock_tree_built 1
source $::env(AMMVEC_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
