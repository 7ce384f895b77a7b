# the flow's own repair after the tree is skipped, so that it runs here on the
# propagated clock with both corners loaded
set ::clock_tree_built 1
source $::env(REGISTER_SDC)
repair_timing_helper
detailed_placement
