# Sequencer repair after the clock tree

# Re-read the constraints with the tree built, then repair and legalise
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
