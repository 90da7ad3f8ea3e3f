# Repair against the SDC as read with the tree in place, so that the clock is propagated.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
