# Repair against the built tree. The ripple clocks exist only from here on.
set ::clock_tree_built 1
source $::env(CRESTWAKE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
