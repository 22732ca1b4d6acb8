# PORT DELAYS AGAINST THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(RX_CTRL_SDC)

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
