# laisense decimator post-CTS repair

# Re-read the constraints on the built tree
set ::clock_tree_built 1
source $::env(LAISENSE_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
