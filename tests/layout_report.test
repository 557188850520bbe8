# Layout report of the converter

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools layout_report.tcl]

proc case {name} {
    file join $::root tests cases $name
}
proc scratch {name text} {
    set path [file join $::root build tests report-[pid]-$name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Hand figures of the two-cell fixture, in um: the module is 10 x 5 at y 10, and the reference and
# input cells 4 x 3 at x 0 and 5, y 16, so column 1 is 10 x 9 = 90. The bias cell is 5 x 5 = 25, and a
# 20 x 1 strap of met4 makes the whole 20 x 19 = 380, which leaves 265 for routing and spacing.
puts "layout_report: areas, gate area and wiring"
test report-areas {areas of a column, the bottom row and the routing against the hand figures} -body {
    set areas [report::areas [case report_two.mag]]
    lmap part {total columns bottom routing} {format %.1f [dict get $areas $part]}
} -result {380.0 90.0 25.0 265.0}
test report-gate {gate area of the transistors, resistors left out: 2 * 4 + 1.5 * 2} -body {
    report::gate_area [case report_two.spice]
} -result 11.0
test report-wiring {wiring capacitance summed on each net, on either side of a capacitor} -body {
    set caps [report::wiring [case report_two.spice] {vin iout}]
    list [format %.2f [dict get $caps vin]] [format %.2f [dict get $caps iout]]
} -result {3.50 1.00}
test report-wiring-missing {a net with no wiring capacitance fails} -body {
    report::wiring [case report_two.spice] {vin tap9}
} -returnCodes error -match glob -result {*no wiring capacitance on tap9*}
test report-wiring-garbled {a garbled capacitor fails} -body {
    report::wiring [scratch garbled.spice "Cw0 vin iout 1e-1x5\n"] {vin}
} -returnCodes error -match glob -result {*holds '1e-1x5'*}
test report-gate-missing {a transistor without its length fails} -body {
    report::gate_area [scratch nolength.spice "X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=2\n"]
} -returnCodes error -match glob -result {*has no w and l*}
test report-mag-scale {a layout not at magscale 1 2 fails} -body {
    report::areas [scratch lambda.mag "magic\ntech sky130A\nuse module xmod1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n"]
} -returnCodes error -match glob -result {*not at magscale 1 2*}
test report-missing {a missing layout fails} -body {
    report::areas [file join $root build tests no-such.mag]
} -returnCodes error -match glob -result {*missing file*}
