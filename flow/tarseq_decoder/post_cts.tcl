# Port budgets against the built tree, then the repair that CTS skipped
set ::clock_tree_built 1
source $::env(DECODER_SDC)

# Port loads set after the last estimate are timed wrongly until it is redone
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
