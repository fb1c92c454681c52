# Timing repair on the built tree, with the port budgets measured on it
set ::clock_tree_built 1
source $::env(BIEQUAD_SDC)
repair_timing_helper
detailed_placement
