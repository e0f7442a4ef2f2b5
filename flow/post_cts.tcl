# sar_ctrl after the clock tree

# Read the SDC again with the tree built
set ::clock_tree_built 1
source $::env(DAECAL_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
