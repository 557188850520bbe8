# pwl8 ladder and its source

source layout/lib/strip.tcl
source lib/kenseg/params.tcl
source lib/kenseg/schematic.tcl

# Read the bar lengths from the taps of the design
set params [kenseg::params::read designs/pwl8/pwl8.params {segment}]
set placement [kenseg::params::read designs/pwl8/pwl8.placement {placement}]
set taps [lmap segment [kenseg::schematic::segments $params $placement] {dict get $segment tap}]
set lengths [kenseg::schematic::ladder $taps]
set count [llength $lengths]
set top tap$count

# Read the mirror sizes that the schematic gives
lassign [dict get $kenseg::schematic::bias_units iladder nfet] nfet_w nfet_l nfet_fingers
lassign [dict get $kenseg::schematic::bias_units iladder pfet] pfet_w pfet_l pfet_fingers
if {$nfet_fingers != 1} {
    error "pwl8_ladder: the nfet mirror is drawn with one finger a device, not $nfet_fingers"
}

strip::cell pwl8_ladder

# Place the nfet diode and its copy into the pfet diode, sources outside
strip::group nfet vss
strip::add mirror -w $nfet_w -l $nfet_l -gates {iladder | iladder} -columns {vss iladder piladder vss}

# Place the ladder, RL1 against the channel and the others to its left
# Only the two ends of the row get a dummy bar, because every inner bar has a neighbour on each side.
strip::group res vss
set below vss
for {set index 1} {$index <= $count} {incr index} {
    set left [expr {$index == $count}]
    set right [expr {$index == 1}]
    strip::resistor RL$index -w 0.35 -l [lindex $lengths $index-1] -bars 1 \
        -ends [list $below tap$index] -dummies [list $left $right] \
        -place [expr {$index == 1 ? "above" : "left"}]
    set below tap$index
}

# Place the pfet diode and the source of the ladder top, one finger of each a row
# The two swap sides from row to row, so that they share a centroid.
strip::group pfet vdd
set finger_w [expr {double($pfet_w) / $pfet_fingers}]
for {set row 1} {$row <= $pfet_fingers} {incr row} {
    if {$row % 2} {
        set drains [list piladder $top]
    } else {
        set drains [list $top piladder]
    }
    strip::add source$row -w $finger_w -l $pfet_l -gates {piladder | piladder} \
        -columns [list vdd {*}$drains vdd]
}

# Make the ports in the order of the cell's subcircuit
strip::port iladder 1 -direction input
for {set index 1} {$index <= $count} {incr index} {
    strip::port tap$index [expr {$index + 1}]
}
strip::port vdd [expr {$count + 2}] -use power
strip::port vss [expr {$count + 3}] -use ground

strip::write
quit -noprompt
