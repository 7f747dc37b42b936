# Port budgets move with the tree, so the constraints are read again once it is built, and
# timing is repaired only then. SDC_FILE is erased before this stage.
set ::clock_tree_built 1
source $::env(BIT_RECOVERY_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
