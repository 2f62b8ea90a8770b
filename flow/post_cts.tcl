# Timing repair after the tree

# Re-read the constraints so that the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(TETCAP_SDC)

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
