# timing repair once the tree is built, with the port budgets taken against it
set ::clock_tree_built 1
source $::env(GOUGE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
