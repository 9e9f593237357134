set flow_dir [file dirname [file normalize [info script]]]

set ::clock_tree_built 1
source $::env(CHOP_CLOCK_SDC)
source $flow_dir/padding.tcl

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
