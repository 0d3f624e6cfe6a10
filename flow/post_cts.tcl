# Port budgets count from the mean clock arrival, which exists only once the tree is built, so the
# constraints are read again here before timing repair.
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
