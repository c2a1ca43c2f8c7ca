# Timing repair after the tree, with the constraints read again on the built tree.
# The flow's own repair in this step is off (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
source $::env(AAF_CTRL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
