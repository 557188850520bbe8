# pwl8 converter layout

source lib/kenseg/params.tcl
source lib/kenseg/schematic.tcl

namespace eval top {
    # Internal units per um, with units internal and magscale 1 2
    variable scale 200

    # Wire, via and pitch of the top routing, in um
    # A via3 is drawn as its cut and the 0.06 um border that Magic needs to place the cut.
    variable wire 0.4
    variable via 0.32
    variable pitch 0.9
    variable stub_pitch 0.7
    variable patch 0.64
    variable lift 1.6

    # Gaps between cells, cell to channel, and channel to the next column
    variable cell_gap 3.0
    variable channel_gap 1.5
    variable column_gap 3.0
    variable band_gap 2.0

    # The cell and netlist can be named in the environment, so a test can draw a smaller converter
    variable cell [expr {[info exists ::env(PWL8_CELL)] ? $::env(PWL8_CELL) : "pwl8"}]
    variable netlist [expr {[info exists ::env(PWL8_NETLIST)] ? $::env(PWL8_NETLIST) : "build/netlist/pwl8.spice"}]
    variable bottom_cells {pwl8_bias pwl8_ladder pwl8_filter}
}

# Internal units of a length in um, on the 5 nm grid
proc top::unit {value} {
    variable scale
    expr {int(round($value * $scale))}
}

# Paint a rectangle given in um
proc top::rect {layer x1 y1 x2 y2} {
    box values [unit [expr {min($x1, $x2)}]] [unit [expr {min($y1, $y2)}]] [unit [expr {max($x1, $x2)}]] [unit [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via3 where a met3 trunk or riser crosses a met4 stub or bus
# Both wires are wider than the via, so no landing pad is painted, which would leave
# pieces of metal under the minimum area in the top cell.
proc top::via3 {x y} {
    variable via
    set half [expr {$via / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Subcircuits and the pwl8 instances of the netlist
proc top::read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports [dict create]
    set instances {}
    set inside ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [lsearch -all -inline -not -glob $rest *=*]
            set inside $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside ""
        } elseif {$inside eq "pwl8" && [regexp -nocase {^x(mod|in|ref)} $line]} {
            lappend instances [list [lindex $line 0] [lindex $line end] [lrange $line 1 end-1]]
        }
    }
    if {![dict exists $ports pwl8]} {
        error "pwl8 layout: $path holds no subcircuit pwl8"
    }
    return [list $ports $instances]
}

# Port labels of a cell's .mag file, with their rectangles in internal units
proc top::mag_ports {cell} {
    set path build/mag/$cell.mag
    if {![file readable $path]} {
        error "pwl8 layout: no layout $path, so make it first"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    # Scale a file without magscale 1 2, which counts in lambda, to internal units
    set factor [expr {[lsearch -exact $lines "magscale 1 2"] >= 0 ? 1 : 2}]
    set result {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^rlabel (metal3|metal4) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]
            && [string match "port *" [lindex $lines $k+1]]} {
            lappend result [list $net $layer [expr {$x1 * $factor}] [expr {$y1 * $factor}] [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
        }
    }
    if {[llength $result] == 0} {
        error "pwl8 layout: $path has no ports on metal3 or metal4"
    }
    return $result
}

# Bounding box of a cell in internal units
proc top::bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    return $values
}

# Place a cell with its lower left corner at x, y in um, and return its translation in internal units
proc top::place {cell name x y} {
    variable cell_bounds
    lassign [dict get $cell_bounds $cell] left bottom
    box position [unit $x] [unit $y]
    getcell $cell
    identify $name
    list [expr {[unit $x] - $left}] [expr {[unit $y] - $bottom}]
}

# Width and height of a cell in um
proc top::size {cell} {
    variable cell_bounds
    variable scale
    lassign [dict get $cell_bounds $cell] x1 y1 x2 y2
    list [expr {($x2 - $x1) / double($scale)}] [expr {($y2 - $y1) / double($scale)}]
}

# Lowest free height in a span for a stub from xlo to xhi, away from the stubs taken that it overlaps
proc top::free_height {low high xlo xhi taken} {
    variable stub_pitch
    for {set y $low} {$y <= $high + 1e-9} {set y [expr {$y + 0.005}]} {
        set clear 1
        foreach other $taken {
            lassign $other other_y other_lo other_hi
            if {abs($other_y - $y) < $stub_pitch - 1e-9 && $xlo < $other_hi + $stub_pitch && $other_lo < $xhi + $stub_pitch} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return [expr {round($y * 200.0) / 200.0}]
        }
    }
    return {}
}

# Read the converter's netlist
lassign [top::read_netlist $top::netlist] subckt_ports instances
set top_ports [dict get $subckt_ports pwl8]

# Measure every cell
addpath build/mag
units internal
snap internal
drc off
set cells [lsort -unique [concat [lmap entry $instances {lindex $entry 1}] $top::bottom_cells]]
foreach cell $cells {
    dict set top::cell_bounds $cell [top::bounds $cell]
}

# Sort the instances into columns, the input cell in the column of its group's first segment
set columns {}
set hosted [dict create]
set instance_of [dict create]
foreach entry $instances {
    lassign $entry name cell nets
    dict set instance_of $name [list $cell $nets]
}
for {set index 1} {[dict exists $instance_of xmod$index]} {incr index} {
    set group_net [lindex [dict get $instance_of xmod$index] 1 0]
    set members [list xmod$index xref$index]
    regexp {^vinp(\d+)$} $group_net -> group
    if {![dict exists $hosted $group]} {
        dict set hosted $group $index
        lappend members xin$group
    }
    lappend columns $members
}
if {[llength $columns] == 0} {
    error "pwl8 layout: the netlist has no segment modules"
}

# Points where a cell brings a top net out, in internal units of the cell
# Instances of the netlist map their ports onto its nets, and the bottom cells name theirs after the nets.
proc top::cell_points {cell nets} {
    set points {}
    foreach label [mag_ports $cell] {
        lassign $label port layer x1 y1 x2 y2
        if {$nets eq {}} {
            set net $port
        } else {
            set index [lsearch -exact [dict get $::subckt_ports $cell] $port]
            if {$index < 0} {
                error "pwl8 layout: $cell has a port $port that its subcircuit lacks"
            }
            set net [lindex $nets $index]
        }
        lappend points [list $net $layer $x1 $y1 $x2 $y2]
    }
    return $points
}

# Count the nets of every region, to size its channel
set regions {}
set region_members [dict create]
set region_nets [dict create]
set column 0
foreach members $columns {
    incr column
    set region column$column
    lappend regions $region
    dict set region_members $region $members
    set nets {}
    foreach name $members {
        lassign [dict get $instance_of $name] cell net_list
        foreach point [top::cell_points $cell $net_list] {
            lappend nets [lindex $point 0]
        }
    }
    dict set region_nets $region [lsort -unique $nets]
}
foreach cell $top::bottom_cells {
    lappend regions $cell
    dict set region_members $cell [list $cell]
    dict set region_nets $cell [lsort -unique [lmap point [top::cell_points $cell {}] {lindex $point 0}]]
}

# Find the nets that join regions, each on a bus of its own
set region_count [dict create]
dict for {region nets} $region_nets {
    foreach net $nets {
        dict incr region_count $net
    }
}
set buses [lsort [dict keys [dict filter $region_count script {net count} {expr {$count > 1}}]]]
foreach net $top_ports {
    if {![dict exists $region_count $net]} {
        error "pwl8 layout: port $net reaches no cell"
    }
}

# Open the top cell empty
if {![cellname list exists $top::cell]} {
    cellname create $top::cell
}
load $top::cell
box values -100000000 -100000000 100000000 100000000
select area
delete

# Leave the band of buses above the bottom row of bias mirrors, ladder and filter capacitors
set placed {}
set channel_x [dict create]
set region_left [dict create]
set bottom_top 0.0
foreach cell $top::bottom_cells {
    set bottom_top [expr {max($bottom_top, [lindex [top::size $cell] 1])}]
}
set band_bottom [expr {$bottom_top + $top::band_gap}]
set bus_y [dict create]
set index 0
foreach net $buses {
    dict set bus_y $net [expr {$band_bottom + ($index + 0.5) * $top::pitch}]
    incr index
}
set band_top [expr {$band_bottom + [llength $buses] * $top::pitch + $top::band_gap}]

# Place the columns: the module at the bottom, the input and reference cells above it
set x 0.0
set column 0
foreach members $columns {
    incr column
    set region column$column
    set module [lindex $members 0]
    set module_cell [lindex [dict get $instance_of $module] 0]
    lassign [top::size $module_cell] module_width module_height
    lappend placed [list $module_cell $module [lindex [dict get $instance_of $module] 1] [top::place $module_cell $module $x $band_top]]
    set upper [expr {$band_top + $module_height + $top::cell_gap}]
    set upper_x $x
    foreach name [lreverse [lrange $members 1 end]] {
        lassign [dict get $instance_of $name] cell nets
        lassign [top::size $cell] width height
        lappend placed [list $cell $name $nets [top::place $cell $name $upper_x $upper]]
        set upper_x [expr {$upper_x + $width + $top::cell_gap}]
    }
    set content [expr {max($module_width, $upper_x - $top::cell_gap - $x)}]
    set channel [expr {$x + $content + $top::channel_gap}]
    dict set channel_x $region $channel
    set x [expr {$channel + [llength [dict get $region_nets $region]] * $top::pitch + $top::column_gap}]
}

# Place the bottom row, each cell with a channel on its right and room for one on its left
# The risers of a bottom cell rise into the band while those of a column come down into it, so no
# channel of the bottom row may lie under a channel of a column. The room on the left costs no area,
# because the columns are far wider than the bottom row.
set column_channels {}
dict for {region x} $channel_x {
    lappend column_channels [list [expr {$x - 1.0}] [expr {$x + [llength [dict get $region_nets $region]] * $top::pitch + 1.0}]]
}
proc top::clear_of {low high intervals} {
    foreach interval $intervals {
        lassign $interval a b
        if {$low < $b && $a < $high} {
            return 0
        }
    }
    return 1
}
proc top::rising_offsets {cell} {
    variable cell_bounds
    lassign [dict get $cell_bounds $cell] left bottom right top
    set offsets {}
    foreach label [mag_ports $cell] {
        lassign $label net layer x1 y1 x2 y2
        if {$layer eq "metal4" && $y2 > $top - 300} {
            lappend offsets [expr {(($x1 + $x2) / 2.0 - $left) / 200.0}]
        }
    }
    return $offsets
}
set x 0.0
foreach cell $top::bottom_cells {
    lassign [top::size $cell] width height
    set room [expr {$top::channel_gap + [llength [dict get $region_nets $cell]] * $top::pitch}]
    set offsets [top::rising_offsets $cell]
    while 1 {
        set clear [expr {[top::clear_of $x [expr {$x + $room}] $column_channels]
            && [top::clear_of [expr {$x + $room + $width}] [expr {$x + 2.0 * $room + $width}] $column_channels]}]
        foreach offset $offsets {
            set at [expr {$x + $room + $offset}]
            set clear [expr {$clear && [top::clear_of [expr {$at - 1.0}] [expr {$at + 1.0}] $column_channels]}]
        }
        if {$clear} {
            break
        }
        set x [expr {$x + 1.0}]
    }
    set left [expr {$x + $room}]
    lappend placed [list $cell $cell {} [top::place $cell $cell $left 0.0]]
    dict set region_left $cell $left
    dict set channel_x $cell [expr {$left + $width + $top::channel_gap}]
    set x [expr {$left + $width + $room + $top::column_gap}]
}

# Find every point in um, with its region
set region_of [dict create]
dict for {region members} $region_members {
    foreach name $members {
        dict set region_of $name $region
    }
}
# A met4 port at the top edge of a bottom cell (the filter capacitors' top plates) rises straight
# to its bus on a met3 riser of its own, because a stub would cross the plates beside it.
set points {}
set rising {}
foreach entry $placed {
    lassign $entry cell name nets shift
    lassign $shift dx dy
    set top_edge [expr {([lindex [dict get $top::cell_bounds $cell] 3] + $dy) / 200.0}]
    foreach point [top::cell_points $cell $nets] {
        lassign $point net layer x1 y1 x2 y2
        set point [list [dict get $region_of $name] $net $layer \
            [expr {($x1 + $dx) / 200.0}] [expr {($y1 + $dy) / 200.0}] [expr {($x2 + $dx) / 200.0}] [expr {($y2 + $dy) / 200.0}]]
        if {$layer eq "metal4" && $cell in $top::bottom_cells && [lindex $point 6] > $top_edge - 1.5} {
            lappend rising $point
        } else {
            lappend points $point
        }
    }
}

# Give every net of a region a riser in its channel
set riser_x [dict create]
dict for {region nets} $region_nets {
    set k 0
    foreach net $nets {
        dict set riser_x $region,$net [expr {[dict get $channel_x $region] + $top::wire / 2.0 + $k * $top::pitch}]
        incr k
    }
}

# Run a met4 stub from every point to its riser, each at a height of its own in the region
# The points whose trunks end lowest choose first, and each takes the lowest height left, which
# places every point that any order can place when all stubs cross one another.
set taken [dict create]
set riser_ys [dict create]
set stubs {}
# A bottom cell has a channel on its left too. Its trunks up to their middle try that channel first,
# so stubs to the two sides do not overlap, and each point falls back to the other side.
set split [dict create]
foreach point $points {
    lassign $point region net layer x1 y1 x2 y2
    dict lappend split $region [expr {($x1 + $x2) / 2.0}]
}
dict for {region xs} $split {
    set xs [lsort -real -unique $xs]
    dict set split $region [lindex $xs [expr {[llength $xs] / 2}]]
}
foreach point [lsort -real -index 6 $points] {
    lassign $point region net layer x1 y1 x2 y2
    set margin [expr {$top::patch / 2.0}]
    set low [expr {$y1 + $margin}]
    set high [expr {$y2 - $margin}]
    set xs [expr {($x1 + $x2) / 2.0}]
    set used [expr {[dict exists $taken $region] ? [dict get $taken $region] : {}}]
    set sides right
    if {[dict exists $region_left $region]} {
        set sides [expr {$xs <= [dict get $split $region] + 1e-6 ? {left right} : {right left}}]
    }
    set y {}
    foreach side $sides {
        if {$side eq "right"} {
            set key $region,$net
            set xr [dict get $riser_x $key]
        } else {
            set key $region,$net,left
            if {[dict exists $riser_x $key]} {
                set xr [dict get $riser_x $key]
            } else {
                set xr [expr {[dict get $region_left $region] - $top::channel_gap - $top::wire / 2.0 \
                    - [dict size [dict filter $riser_x key $region,*,left]] * $top::pitch}]
            }
        }
        set y [top::free_height $low $high [expr {min($xs, $xr)}] [expr {max($xs, $xr)}] $used]
        if {$y ne {}} {
            dict set riser_x $key $xr
            break
        }
    }
    if {$y eq {}} {
        error "pwl8 layout: no free height for $net on its port at $x1 $y1 in $region"
    }
    dict lappend taken $region [list $y [expr {min($xs, $xr)}] [expr {max($xs, $xr)}]]
    dict lappend riser_ys $key $y
    lappend stubs [list $xs $y $xr $layer]
}

# Raise the top-edge ports on risers of their own, from a via that the met4 of the port carries up
# past the cell, so the riser keeps clear of the capacitor plates below (1.34 um for Magic's capm.11).
set count 0
foreach point $rising {
    lassign $point region net layer x1 y1 x2 y2
    set key $region,$net,[incr count]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y2 + $top::lift}]
    top::rect metal4 [expr {$x - $top::wire / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x + $top::wire / 2.0}] $y
    dict set riser_x $key $x
    dict lappend riser_ys $key $y
    lappend stubs [list $x $y $x metal4]
}

# Reach every bus from its risers
dict for {key ys} $riser_ys {
    set net [lindex [split $key ,] 1]
    if {[dict exists $bus_y $net]} {
        dict lappend riser_ys $key [dict get $bus_y $net]
    }
}

# Check that no two risers of different nets meet
set spans {}
dict for {key ys} $riser_ys {
    lappend spans [list $key [dict get $riser_x $key] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach first $spans {
    foreach second $spans {
        lassign $first key_a xa la ha
        lassign $second key_b xb lb hb
        if {$key_a ne $key_b && abs($xa - $xb) < $top::pitch - 1e-6 && $la < $hb + $top::pitch && $lb < $ha + $top::pitch} {
            error "pwl8 layout: risers $key_a and $key_b meet at x $xa"
        }
    }
}

# Paint the stubs, the risers and the buses
set half [expr {$top::wire / 2.0}]
# The met3 of a via3 on a trunk of a cell is a piece under the minimum area for Magic, which checks
# the top cell apart from the trunk beneath, so a patch of trunk width and minimum area lies under it.
foreach stub $stubs {
    lassign $stub xs y xr layer
    set reach [expr {$xs == $xr ? $top::patch / 2.0 : $half}]
    top::rect metal4 [expr {min($xs, $xr) - $half}] [expr {$y - $reach}] [expr {max($xs, $xr) + $half}] [expr {$y + $reach}]
    if {$layer eq "metal3"} {
        set patch [expr {$top::patch / 2.0}]
        top::rect metal3 [expr {$xs - $half}] [expr {$y - $patch}] [expr {$xs + $half}] [expr {$y + $patch}]
        top::via3 $xs $y
    }
    top::via3 $xr $y
}
foreach span $spans {
    lassign $span key xr low high
    set high [expr {max($high, $low + $top::patch - $top::wire)}]
    top::rect metal3 [expr {$xr - $half}] [expr {$low - $half}] [expr {$xr + $half}] [expr {$high + $half}]
}
dict for {net y} $bus_y {
    set xs {}
    foreach key [dict keys $riser_ys] {
        if {[lindex [split $key ,] 1] eq $net} {
            set xr [dict get $riser_x $key]
            lappend xs $xr
            top::via3 $xr $y
        }
    }
    top::rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
}

# Label every bus, and every port on its bus or its riser
proc top::label_net {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $net center $layer
}
set labelled {}
dict for {net y} $bus_y {
    set xs [lmap key [dict keys $riser_ys] {expr {[lindex [split $key ,] 1] eq $net ? [dict get $riser_x $key] : [continue]}}]
    set x [tcl::mathfunc::min {*}$xs]
    top::label_net $net metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    lappend labelled $net
}
foreach net $top_ports {
    if {$net ni $labelled} {
        set pattern "^\[^,\]+,${net}(,.*)?\$"
        set key [lindex [lsearch -all -inline -regexp [dict keys $riser_ys] $pattern] 0]
        set ys [dict get $riser_ys $key]
        set xr [dict get $riser_x $key]
        top::label_net $net metal3 [expr {$xr - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
            [expr {$xr + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        lappend labelled $net
    }
}
set index 0
foreach net $top_ports {
    incr index
    set use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    set direction [expr {$net eq "iout" ? "output" : $net in {vdd vss} ? "inout" : "input"}]
    select clear
    findlabel $net
    port make $index
    port class $direction
    port use $use
}

# Write the views
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
# Save in the project root and move the file, so the cell keeps its name and its subcells stay on build/mag
file mkdir build/mag build/gds
gds write build/gds/$top::cell.gds
save $top::cell
file rename -force $top::cell.mag build/mag/$top::cell.mag
puts [format "pwl8 layout: %d columns, %d buses, %d stubs, %.2f x %.2f um (%.0f um2)" \
    [llength $columns] [llength $buses] [llength $stubs] $width $height [expr {$width * $height}]]
puts "pwl8 layout: wrote build/mag/$top::cell.mag and build/gds/$top::cell.gds"
quit -noprompt
