# one corner a session, so that no clock latency mixes the corners
foreach library $::env(RX_LIBS) {
    read_liberty $library
}
read_db $::env(RX_RESULTS)/6_final.odb
read_spef $::env(RX_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
report_check_types -max_slew -max_capacitance -violators

# delay from start to end of the worst path of a kind, start clock and input delay left out
proc path_delay {kind {from ""} {to ""}} {
    if {$from eq ""} {
        set path [lindex [find_timing_paths -path_delay $kind] 0]
    } else {
        set path [lindex [find_timing_paths -path_delay $kind -from $from -to $to] 0]
    }
    set points [get_property $path points]
    set first [lindex $points 0]
    set last [lindex $points end]
    return [list [get_property $first pin] [get_property $last pin] \
                 [expr {[get_property $last arrival] - [get_property $first arrival]}]]
}

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]

# the derate in force, read back as the ratio of the worst paths' delays with and without it
lassign [path_delay max] late_from late_to late_derated
lassign [path_delay min] early_from early_to early_derated
set_timing_derate -late 1.0
set_timing_derate -early 1.0
lassign [path_delay max $late_from $late_to] - - late_plain
lassign [path_delay min $early_from $early_to] - - early_plain
set late_pct [expr {100.0 * ($late_derated / $late_plain - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early_derated / $early_plain)}]

# figures in ns
puts "corner = $::env(RX_CORNER)"
puts "setup_slack_ns = [format %.4f [expr {$setup / 1000.0}]]"
puts "hold_slack_ns = [format %.4f [expr {$hold / 1000.0}]]"
puts "late_derate_pct = [format %.2f $late_pct]"
puts "early_derate_pct = [format %.2f $early_pct]"
