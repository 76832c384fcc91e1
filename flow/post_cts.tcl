# the port budgets count from the built tree, so the SDC is read again before timing repair
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
