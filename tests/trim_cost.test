# Trim cost study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trim_cost.tcl]

# measure::fail ends the process, which would end the whole run, so it raises an error here instead.
proc measure::fail {message} {
    error $message
}

# A converter netlist whose reference followers sit on the eight taps
proc tap_netlist {{skip 0}} {
    set lines [list ".subckt pwl8 vin iout vdd vss"]
    for {set k 1} {$k <= 8} {incr k} {
        if {$k != $skip} {
            lappend lines "X$k vss tap$k xref${k}_vsh xref${k}_vsh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4"
        }
        lappend lines "XR$k tap$k tap[expr {$k - 1}] vss sky130_fd_pr__res_xhigh_po_0p35 l=10"
    }
    lappend lines ".ends"
    join $lines "\n"
}

puts "trim_cost: reference stand-ins and the search plan"
test trim-cost-netlist {every follower gate on a tap moves to its stand-in net, behind a source} -body {
    set text [trimcost::trim_netlist [tap_netlist]]
    list [regexp {\.subckt pwl8 vin iout vdd vss shift1 shift2 shift3 shift4 shift5 shift6 shift7 shift8} $text] \
        [regexp -all -line {^X\d vss tap\d_trim } $text] [regexp -all -line {^Eshift\d tap\d_trim tap\d shift\d vss 1$} $text] \
        [regexp -all -line {^XR\d tap\d tap\d } $text]
} -result {1 8 8 8}
test trim-cost-netlist-missing {a tap without a follower gate fails} -body {
    trimcost::trim_netlist [tap_netlist 5]
} -returnCodes error -match glob -result {*no transistor gate sits on tap5*}
test trim-cost-codes-edge {a tail code of 63 is set and 64 fails, and so does -1} -body {
    set state [dict create tail [lrepeat 8 31] shift [lrepeat 8 0]]
    set base [lrepeat 8 31]
    list [lindex [dict get [trimcost::set_codes $state $base 2 {32 -3}] tail] 1] \
        [catch {trimcost::set_codes $state $base 2 {33 0}}] [catch {trimcost::set_codes $state $base 2 {-32 0}}]
} -result {63 1 1}
test trim-cost-plan {the plan reads the swing, two codes of every segment in two passes, and the result} -body {
    set params [dict create segment [lmap k {1 2 3 4 5 6 7 8} {dict create index $k centre [expr {0.1 + 0.3 * $k}]}]]
    set steps [trimcost::plan $params [lrepeat 8 31]]
    list [llength $steps] [dict get [lindex $steps 1] segment] [dict get [lindex $steps end-1] segment]
} -result {34 8 1}
test trim-cost-plan-count {a parameter dict with seven segments fails} -body {
    trimcost::plan [dict create segment [lmap k {1 2 3 4 5 6 7} {dict create index $k centre 1.0}]] [lrepeat 7 31]
} -returnCodes error -match glob -result {*7 segments, not 8*}

# The worst gap is kept whether it comes first or last in the record
puts "trim_cost: worst difference from the reference sweeps"
foreach {name current} {first {1.5 1.1 1.0} last {1.0 1.1 1.5}} {
    test trim-cost-compare-$name "the largest gap is kept when it comes $name" -body {
        set states [dict create start [dict create tail {31} shift {0}]]
        set references [dict create start {{0.0 1.0 2.0} {1.0 1.0 1.0}}]
        set worst [dict create]
        trimcost::compare worst $states $references [dict create tail {31} shift {0}] {0.0 1.0 2.0} $current
        dict get $worst plain
    } -result [expr {$name eq "first" ? {0.5 0.0} : {0.5 2.0}}]
}
