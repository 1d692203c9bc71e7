# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): setup and hold repair at both corners.
set ::clock_tree_built 1
source $::env(DECODER_SDC)  ;# again, with the tree built, so that clocks are propagated
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
