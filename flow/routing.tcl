# =============================================================================
# routing.tcl  Routing DRC, antennas and unrouted nets of a routed block
# =============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

# router's own DRC on the filled design
drt::check_drc -output_file $::env(ROUTE_DRC_REPORT)
puts "route_drc_report $::env(ROUTE_DRC_REPORT)"

# antennas
puts "antenna_nets [check_antennas -report_file $::env(ANTENNA_REPORT)]"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted_net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
puts "routing_checks_done"
