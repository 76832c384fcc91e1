# one Liberty corner per session
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_liberty $::env(LOGIC_LIB)

set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(LOGIC_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4

# layout counts
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
set antenna [check_antennas]

puts "figure setup_slack [format %.4f [sta::worst_slack -max]]"
puts "figure hold_slack [format %.4f [sta::worst_slack -min]]"
puts "figure antenna_nets $antenna"
puts "figure unrouted_nets $unrouted"

# logic cells, without taps and fill
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "note cells $cells"
puts "note die_um [expr {[$die dx] / double($micron)}] x [expr {[$die dy] / double($micron)}]"
