# Timing repair on the built clock tree

# Read the constraints again, so that the port delays count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(COLUMN_CTRL_SDC)

repair_timing_helper
detailed_placement
