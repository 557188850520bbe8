# pwl8 tap filter capacitors

source lib/kenseg/schematic.tcl

set cell pwl8_filter
set count 8
set side $kenseg::schematic::cap_side

# Keep every MIM 1.34 um from the met3 of its neighbour, Magic's capm.11, which binds before
# KLayout's capm.2b
set mim_to_plate 1.34

# Top plate stubs and vss bus in met4, um
set stub_width 2.0
set stub_overlap 1.0
set stub_reach 1.2
set bus_gap 0.5
set bus_width 1.0

units internal
snap internal
set scale [expr {round(1.0 / [cif scale out])}]

# Convert um to internal units
proc um {value} {
    return [expr {round($value * $::scale)}]
}

# Paint one rectangle in internal units
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Return the bounding box of one layer of the loaded cell
# Magic gives 0 0 1 1 for an empty selection, which no layer of the device can have.
proc layer_box {bounds layer} {
    box values {*}$bounds
    select clear
    select area $layer
    set result [select bbox]
    select clear
    if {$result eq {0 0 1 1}} {
        error "pwl8_filter: the generated capacitor has no $layer"
    }
    return $result
}

# Open an empty cell
if {![cellname list exists $cell]} {
    cellname create $cell
}
load $cell
box values -10000000 -10000000 10000000 10000000
select area
delete
drc off
puts "filter: building $cell"

# Draw the first capacitor at the origin with the kit's generator
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CF1 w $side l $side
set device [instance list celldef CF1]

# Measure the device: outline, MIM, top plate and bottom plate contact
load $device
select top cell
set outline [box values]
set mim [layer_box $outline mimcap]
set plate [layer_box $outline mimcc]
set contact [layer_box $outline via3]
load $cell
lassign $outline ox1 oy1 ox2 oy2
set pitch [expr {$ox2 - [lindex $mim 0] + [um $mim_to_plate]}]
puts [format "filter: %s, %.2f x %.2f um, at a pitch of %.2f um" $device \
    [expr {($ox2 - $ox1) / double($scale)}] [expr {($oy2 - $oy1) / double($scale)}] [expr {$pitch / double($scale)}]]

# Place the others in a row
for {set index 2} {$index <= $count} {incr index} {
    set x [expr {($index - 1) * $pitch}]
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CF$index w $side l $side
}

# Move device coordinates onto the first instance
set dx [expr {-$ox1}]
set dy [expr {-$oy1}]
set top [expr {$oy2 + $dy}]

# Bring every top plate out above the row in met4
set stub_half [expr {[um $stub_width] / 2}]
set centre [expr {([lindex $plate 0] + [lindex $plate 2]) / 2 + $dx}]
set labels {}
for {set index 1} {$index <= $count} {incr index} {
    set x [expr {$centre + ($index - 1) * $pitch}]
    set stub [list [expr {$x - $stub_half}] $top [expr {$x + $stub_half}] [expr {$top + [um $stub_reach]}]]
    rect metal4 [lindex $stub 0] [expr {[lindex $plate 3] + $dy - [um $stub_overlap]}] [lindex $stub 2] [lindex $stub 3]
    lappend labels tap$index $index signal $stub
}

# Join the bottom plates in met4 below the row, from each plate's contact column
# The columns reach down from the generator's own met4 over the via3 contacts.
set column_left [expr {[lindex $contact 0] + $dx - [um 0.08]}]
set column_right [expr {[lindex $contact 2] + $dx + [um 0.08]}]
set bus_top [expr {$oy1 + $dy - [um $bus_gap]}]
set bus_bottom [expr {$bus_top - [um $bus_width]}]
for {set index 1} {$index <= $count} {incr index} {
    set x [expr {($index - 1) * $pitch}]
    rect metal4 [expr {$column_left + $x}] $bus_bottom [expr {$column_right + $x}] [expr {[lindex $contact 1] + $dy}]
}
set bus [list $column_left $bus_bottom [expr {$column_right + ($count - 1) * $pitch}] $bus_top]
rect metal4 {*}$bus
lappend labels vss [expr {$count + 1}] ground $bus

# Label the ports in the order of the cell's subcircuit
foreach {net index use where} $labels {
    box values {*}$where
    label $net center metal4
    port make $index
    port class inout
    port use $use
}

# Write the views, the device cell beside the cell in build/mag
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($scale)}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($scale)}]
file mkdir build/mag build/gds
set here [pwd]
cd build/mag
load $device
save $device
load $cell
save $cell
cd $here
gds write build/gds/$cell.gds
puts [format "filter: %s has %d capacitors of %g x %g um, %.2f x %.2f um (%.0f um2)" \
    $cell $count $side $side $width $height [expr {$width * $height}]]
puts "filter: wrote build/mag/$cell.mag and build/gds/$cell.gds"
quit -noprompt
