# =============================================================================
# timing.tcl  Slack of every timing check of a routed block at one corner
# =============================================================================

# design, one corner's Liberty and the flow's extraction
# The flow's OpenRCX rules are nominal, so both corners read the same SPEF.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# parasitics on every net that a driver loads
# A port in the listing always drives a load; an instance pin counts only
# when its net has one, which leaves out the tree builder's dummy loads.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach line [split $listing "\n"] {
    if {![string match " *" $line]} continue
    set name [string trim $line]
    set pin [get_pins -quiet $name]
    if {$pin ne ""} {
        set net [$pin net]
        if {$net eq "NULL"} continue
        set loads [concat [get_pins -quiet -of_objects $net -filter "direction==input"] \
                          [get_ports -quiet -of_objects $net]]
        if {[llength $loads] == 0} continue
    }
    puts "unannotated_driver $name"
    incr unannotated
}
puts "unannotated_drivers $unannotated"

# constraint problems
# Pins clocked by both data clocks of tx_refresh are intended, so multiple
# clocks are left out. Every other problem is listed and counted.
set problems [sta::check_timing_cmd 1 1 0 1 1 1 1]
foreach problem $problems {
    puts "constraint_problem [lindex $problem 0]"
}

# worst path of every endpoint
foreach min_max {max min} {
    set ends [find_timing_paths -path_delay $min_max -group_path_count 1000000 \
                  -endpoint_path_count 1 -unique_paths_to_endpoint]
    foreach end $ends {
        set role [string map {" " _} [$end check_role]]
        if {[$end is_path_delay]} {
            set role ${min_max}_delay_$role
        }
        set pin [get_full_name [[$end vertex] pin]]
        puts [format "timing_check %s %s %.4f %s" $min_max $role [expr {[$end slack] * 1e9}] $pin]
    }
}
puts "timing_problems [llength $problems]"
puts "timing_checks_done"

# worst paths for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_clock_skew
