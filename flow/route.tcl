# ============================================================================
# route.tcl  Signal nets of the final database without wires
# ============================================================================
read_db $::env(FLOW_ODB)

set signal 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    incr signal
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted: [$net getName]"
    }
}
puts "signal_nets = $signal"
puts "unrouted_nets = $unrouted"
