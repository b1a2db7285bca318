# Port budgets follow the built tree, so the constraints are read again before the
# timing repair that the flow itself skips after clock tree synthesis.
set ::clock_tree_built 1
source $::env(TOWLNA_SDC)
repair_timing_helper
detailed_placement
