# The SDC propagates the clock once the tree is built, so timing repair sees the
# tree's latency at the ports. ORFS has cleared SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(SINK_LOGIC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
