# After the clock tree: read the SDC again with the tree built (propagated clocks), then repair
# setup and hold at both corners and legalise.
set ::clock_tree_built 1
read_sdc $::env(GURTICK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
