# pwl8 bias mirrors

source layout/lib/strip.tcl
source lib/kenseg/schematic.tcl

# Return the finger width, length and finger count of a bias unit
proc unit {input type} {
    lassign [dict get $kenseg::schematic::bias_units $input $type] width length fingers
    return [list [expr {double($width) / $fingers}] $length $fingers]
}

# Alternate the rail with the drain of every unit, each unit taking its fingers
proc rail_columns {rail drains fingers} {
    if {$fingers % 2} {
        error "pwl8_bias: a unit between rail columns needs an even finger count, not $fingers"
    }
    set columns [list $rail]
    foreach drain $drains {
        for {set pair 0} {$pair < $fingers / 2} {incr pair} {
            lappend columns $drain $rail
        }
    }
    return $columns
}

# Return the gates and columns of an nfet diode and its copy, sources outside
proc nfet_pair {input copy} {
    lassign [unit $input nfet] width length fingers
    if {$fingers == 1} {
        return [list [list $input | $input] [list vss $input $copy vss]]
    }
    return [list [lrepeat [expr {2 * $fingers}] $input] [rail_columns vss [list $input $copy] $fingers]]
}

# Place the pfet diode and copies of an input, a few units to a row
proc pfet_rows {input gate drains per_row} {
    lassign [unit $input pfet] width length fingers
    set row 0
    for {set first 0} {$first < [llength $drains]} {incr first $per_row} {
        set units [lrange $drains $first [expr {$first + $per_row - 1}]]
        strip::add ${input}_pfet[incr row] -w $width -l $length \
            -gates [lrepeat [expr {$fingers * [llength $units]}] $gate] \
            -columns [rail_columns vdd $units $fingers]
    }
}

# Name the loads of every input
set icut_loads {}
for {set index 1} {$index <= 7} {incr index} {
    lappend icut_loads icut_in$index
}
for {set index 1} {$index <= 8} {incr index} {
    lappend icut_loads icut_ref$index icut_mod$index
}
set ishift_loads {}
for {set index 1} {$index <= 8} {incr index} {
    lappend ishift_loads ishift$index
}

strip::cell pwl8_bias

# Place the nfet diodes and their copies into the pfet diodes, both pairs in one strip
# The icut pair has two fingers a device, so that its fingers are as wide as those of the
# ishift pair and one row holds both.
lassign [unit icut nfet] width length
lassign [unit ishift nfet] ishift_width ishift_length
if {$ishift_width != $width || $ishift_length != $length} {
    error "pwl8_bias: the icut and ishift nfet fingers differ in size"
}
lassign [nfet_pair icut picut] gates columns
lassign [nfet_pair ishift pishift] ishift_gates ishift_columns
strip::group nfet vss
strip::add nfet_pairs -w $width -l $length -gates [concat $gates $ishift_gates] \
    -columns [concat $columns [lrange $ishift_columns 1 end]]

# Place the pfet units three to a row, each diode in the middle of its copies
# Rows of three units give the smallest cell, and eleven of them stay within the latch-up height.
strip::group pfet vdd
pfet_rows ishift pishift [linsert $ishift_loads 4 pishift] 3
pfet_rows icut picut [linsert $icut_loads 13 picut] 3

# Make the ports in the order of the cell's subcircuit
strip::port icut 1 -direction input
strip::port ishift 2 -direction input
set index 2
foreach net [concat $icut_loads $ishift_loads] {
    strip::port $net [incr index] -direction output
}
strip::port vdd [incr index] -use power
strip::port vss [incr index] -use ground

strip::write
quit -noprompt
