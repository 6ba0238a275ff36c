# ============================================================================
# sta.tcl  Routed dubra_ctrl timed at one corner
# ============================================================================
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---- checks as read -----------------------------------------------------------
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# ---- derates on the worst setup path -------------------------------------------
# The derate is measured rather than echoed. The data part of the worst register
# path, clock to output excluded, is timed with the SDC's derates and again without.
proc data_span {side through to} {
    set options [list -path_delay $side]
    if {$through eq ""} {
        lappend options -from [all_registers -clock_pins] \
            -to [get_pins -of_objects [all_registers] -filter "name == D"]
    } else {
        lappend options -through $through -to $to
    }
    set path [lindex [find_timing_paths {*}$options] 0]
    if {$path eq ""} { error "no $side path between registers" }
    set points [get_property $path points]
    set first [lindex $points 0]
    set last [lindex $points end]
    set span [expr {[get_property $last arrival] - [get_property $first arrival]}]
    if {$span <= 0.0} { error "the $side path has no data delay" }
    return [list [get_property $first pin] [get_property $last pin] $span]
}

lassign [data_span max "" ""] from to late
set early [lindex [data_span min $from $to] 2]

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]

unset_timing_derate
set late_plain [lindex [data_span max $from $to] 2]
set early_plain [lindex [data_span min $from $to] 2]
puts "derate path: [get_full_name $from] to [get_full_name $to]"
puts [format "derate_late = %.6f" [expr {$late / $late_plain}]]
puts [format "derate_early = %.6f" [expr {$early / $early_plain}]]
