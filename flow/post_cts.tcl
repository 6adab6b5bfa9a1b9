# Repair after the clock tree

# Re-read the constraints with the tree built, then repair and legalise
set ::clock_tree_built 1
source $::env(HOIRAM_SDC)
repair_timing_helper
detailed_placement
