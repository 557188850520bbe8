# Strip layout library for SKY130 5 V devices

namespace eval strip {
    # Dimensions in um, all on the 5 nm grid
    variable rules [dict create \
        column 0.45 \
        contact 0.17 \
        contact_end 0.06 \
        poly_end 0.2 \
        gate_gap 0.3 \
        break_gap 0.3 \
        gate_contact_max 0.9 \
        metal_column 0.3 \
        via1 0.26 \
        via2 0.28 \
        track_width 0.3 \
        track_pitch 0.45 \
        track_top 0.2 \
        row_bottom 0.35 \
        gate_track_first 0.385 \
        strip_gap 0.3 \
        beside_gap 0.6 \
        ring_width 0.41 \
        ring_margin_x 1.0 \
        ring_margin_y 0.45 \
        well_margin 0.4 \
        group_gap 1.2 \
        well_gap 3.0 \
        channel_gap 0.8 \
        trunk_width 0.4 \
        trunk_pitch 0.8 \
        trunk_length 1.0 \
        res_head 2.16 \
        res_end 0.08 \
        res_gap 0.48 \
        res_length_min 0.51]

    # Bar widths of the kit's fixed xhigh_po devices
    variable res_widths {0.35 0.69 1.41 2.85 5.73}

    variable layers [dict create \
        nfet {diffusion mvndiff gate mvnfet contact mvndc tap mvpsd tap_contact mvpsc} \
        pfet {diffusion mvpdiff gate mvpfet contact mvpdc tap mvnsd tap_contact mvnsc} \
        res {tap mvpsd tap_contact mvpsc}]

    variable cell ""
    variable groups {}
    variable ports [dict create]
    variable scale 200
}

# Start a new cell description
proc strip::cell {name} {
    variable cell $name
    variable groups {}
    variable ports [dict create]
    return $name
}

# Open a guard-ring group of one device type
#   type   nfet (p-tap ring, body on the substrate), pfet (own nwell, n-tap
#          ring) or res (p-tap ring around xhigh_po resistors on the substrate)
#   tie    net of the ring, which is also the body of every device in the group
proc strip::group {type tie} {
    variable groups
    variable cell
    if {$cell eq ""} {
        error "strip::group: call strip::cell first"
    }
    if {$type ni {nfet pfet res}} {
        error "strip::group: type must be nfet, pfet or res, not $type"
    }
    if {$type in {nfet res}} {
        foreach other $groups {
            if {[dict get $other type] in {nfet res} && [dict get $other tie] ne $tie} {
                error "strip::group: nfet and res groups share the substrate, so every p-tap ring must tie to [dict get $other tie], not $tie"
            }
        }
    }
    lappend groups [dict create type $type tie $tie strips {}]
    return [expr {[llength $groups] - 1}]
}

# Add a strip to the open group
#   -w         finger width in um
#   -l         gate length in um
#   -gates     gate net of each finger, left to right, or | for a diffusion break
#   -columns   source/drain net of each column, one more than the gate entries
#   -dummies   dummy fingers at each end, one count or {left right}
#   -dummygate column ties a dummy gate to its own diffusion net (the dummy
#              is then fully shorted), rail ties it to the ring net
#   -place     above starts a new row, left puts the strip to the left of the
#              previous one, in its row
proc strip::add {name args} {
    variable groups
    if {[llength $groups] == 0} {
        error "strip::add $name: open a group with strip::group first"
    }
    if {[dict get [lindex $groups end] type] eq "res"} {
        error "strip::add $name: the open group is a res group, which takes strip::resistor only"
    }
    set options [options add $name $args {-w -l -gates -columns} {-dummies 1 -dummygate column -place above}]
    set width [dict get $options -w]
    set length [dict get $options -l]
    set gates [dict get $options -gates]
    set columns [dict get $options -columns]
    set dummies [dict get $options -dummies]
    set dummygate [dict get $options -dummygate]
    set place [dict get $options -place]

    # Check the description
    if {![string is double -strict $width] || $width < 0.42} {
        error "strip::add $name: -w must be at least 0.42 um"
    }
    if {![string is double -strict $length] || $length < 0.5} {
        error "strip::add $name: -l must be at least 0.5 um"
    }
    foreach value [list $width $length] {
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "strip::add $name: $value is off the 5 nm grid"
        }
    }
    if {[llength $gates] < 1 || [llength $columns] != [llength $gates] + 1} {
        error "strip::add $name: [llength $gates] gates need [expr {[llength $gates] + 1}] columns, not [llength $columns]"
    }
    set previous |
    foreach gate [concat $gates |] {
        if {$gate eq "|" && $previous eq "|"} {
            error "strip::add $name: a break needs a finger on each side"
        }
        set previous $gate
    }
    if {[llength $dummies] == 1} {
        set dummies [list $dummies $dummies]
    }
    foreach count $dummies {
        if {![string is integer -strict $count] || $count < 1} {
            error "strip::add $name: every end needs at least one dummy"
        }
    }
    if {$dummygate ni {column rail}} {
        error "strip::add $name: -dummygate must be column or rail"
    }
    if {$place ni {above left}} {
        error "strip::add $name: -place must be above or left"
    }

    return [append_to_group add strip $name $place [dict create kind strip name $name width $width \
        length $length gates $gates columns $columns dummies $dummies dummygate $dummygate place $place]]
}

# Merge options over their defaults, failing on a missing or unknown one
proc strip::options {command name given required defaults} {
    set options [dict merge $defaults $given]
    foreach key $required {
        if {![dict exists $options $key]} {
            error "strip::$command $name: $key is missing"
        }
    }
    foreach key [dict keys $options] {
        if {$key ni [concat $required [dict keys $defaults]]} {
            error "strip::$command $name: unknown option $key"
        }
    }
    return $options
}

# Append an entry to the open group
proc strip::append_to_group {command what name place entry} {
    variable groups
    set index [expr {[llength $groups] - 1}]
    set group [lindex $groups $index]
    if {$place eq "left" && [llength [dict get $group strips]] == 0} {
        error "strip::$command $name: -place left needs a $what to its right"
    }
    dict lappend group strips $entry
    lset groups $index $group
    return $name
}

# Add an xhigh_po resistor to the open res group
#   -w         bar width in um, one of the kit's 0.35, 0.69, 1.41, 2.85, 5.73
#   -l         length of each bar in um as the model counts it, which reaches
#              0.08 um into each head, so the drawn body is 0.16 um shorter
#              and -l must be at least 0.51 um for a body of 0.35 um (poly.1a)
#   -bars      bars in series, joined in local interconnect at alternate ends
#   -ends      nets of the two ends, the first on the bottom of the leftmost bar
#   -dummies   dummy bars at each end, one count or {left right}, tied to
#              the ring net at both heads
#   -place     above starts a new row, left puts the resistor to the left of
#              the previous one, in its row
proc strip::resistor {name args} {
    variable groups
    variable res_widths
    if {[llength $groups] == 0 || [dict get [lindex $groups end] type] ne "res"} {
        error "strip::resistor $name: open a res group with strip::group res first"
    }
    set options [options resistor $name $args {-w -l -bars -ends} {-dummies 1 -place above}]
    set width [dict get $options -w]
    set length [dict get $options -l]
    set bars [dict get $options -bars]
    set ends [dict get $options -ends]
    set dummies [dict get $options -dummies]
    set place [dict get $options -place]

    # Check the description
    set known 0
    if {[string is double -strict $width]} {
        foreach allowed $res_widths {
            if {abs($width - $allowed) < 1e-6} {
                set width $allowed
                set known 1
            }
        }
    }
    if {!$known} {
        error "strip::resistor $name: -w must be one of [join $res_widths {, }] um, not $width"
    }
    if {![string is double -strict $length] || $length < [rule res_length_min]} {
        error "strip::resistor $name: -l must be at least [rule res_length_min] um"
    }
    if {abs($length * 200 - round($length * 200)) > 1e-6} {
        error "strip::resistor $name: $length is off the 5 nm grid"
    }
    if {![string is integer -strict $bars] || $bars < 1} {
        error "strip::resistor $name: -bars must be a positive integer"
    }
    if {[llength $ends] != 2 || [lindex $ends 0] eq [lindex $ends 1] || "|" in $ends} {
        error "strip::resistor $name: -ends must be two different nets"
    }
    if {[llength $dummies] == 1} {
        set dummies [list $dummies $dummies]
    }
    if {[llength $dummies] != 2} {
        error "strip::resistor $name: -dummies must be one count or {left right}"
    }
    foreach count $dummies {
        if {![string is integer -strict $count] || $count < 0} {
            error "strip::resistor $name: -dummies must be counts of 0 or more"
        }
    }
    if {$place ni {above left}} {
        error "strip::resistor $name: -place must be above or left"
    }

    return [append_to_group resistor resistor $name $place [dict create kind resistor name $name \
        width $width length $length bars $bars ends $ends dummies $dummies place $place]]
}

# Make a net a port of the cell, labelled on its met3 trunk
#   -direction  input, output or inout
#   -use        signal, power or ground
proc strip::port {net index args} {
    variable ports
    set options [dict merge {-direction inout -use signal} $args]
    if {![string is integer -strict $index] || $index < 1} {
        error "strip::port $net: index must be a positive integer"
    }
    dict for {other entry} $ports {
        if {$other ne $net && [dict get $entry index] == $index} {
            error "strip::port $net: index $index is taken by $other"
        }
    }
    dict set ports $net [dict create index $index \
        direction [dict get $options -direction] use [dict get $options -use]]
    return $net
}

# Convert um to Magic internal units
proc strip::unit {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

# Paint one rectangle given in um
proc strip::rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Square centred on a point
proc strip::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strip::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

proc strip::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Expand a strip with its dummies and work out its own geometry
proc strip::expand {strip tie} {
    set gates [dict get $strip gates]
    set columns [dict get $strip columns]
    lassign [dict get $strip dummies] left right
    set first [lindex $columns 0]
    set last [lindex $columns end]

    # Add dummy fingers
    if {[dict get $strip dummygate] eq "rail"} {
        set left_gate $tie
        set right_gate $tie
    } else {
        set left_gate $first
        set right_gate $last
    }
    set all_gates [concat [lrepeat $left $left_gate] $gates [lrepeat $right $right_gate]]
    set all_columns [concat [lrepeat $left $first] $columns [lrepeat $right $last]]

    # Place the columns, a break being a diffusion gap in place of a gate
    set length [dict get $strip length]
    set pitch [expr {[rule column] + $length}]
    set column_left {}
    set x 0.0
    foreach gate $all_gates {
        lappend column_left $x
        if {$gate eq "|"} {
            set x [expr {$x + [rule column] + [rule break_gap]}]
        } else {
            set x [expr {$x + $pitch}]
        }
    }
    lappend column_left $x
    set span [expr {$x + [rule column]}]
    set column_nets [unique $all_columns]
    set gate_nets [lsearch -all -inline -exact -not $gates |]
    if {[dict get $strip dummygate] eq "rail"} {
        set gate_nets [concat $tie $gate_nets]
    }
    set gate_nets [unique $gate_nets]

    return [dict merge $strip [dict create all_gates $all_gates all_columns $all_columns \
        column_left $column_left span $span column_nets $column_nets gate_nets $gate_nets \
        height [dict get $strip width] track_drop [rule track_top]]]
}

# Expand a resistor with its dummy bars and work out its own geometry
# Each bar carries the net of its bottom and top head, empty where a jumper
# joins it to its neighbour.
proc strip::expand_resistor {resistor tie} {
    set bars [dict get $resistor bars]
    lassign [dict get $resistor ends] first last
    lassign [dict get $resistor dummies] left right

    # Chain the bars, turning at the top after an even bar
    set heads {}
    for {set index 0} {$index < $bars} {incr index} {
        set bottom ""
        set top ""
        if {$index == 0} {
            set bottom $first
        }
        if {$index == $bars - 1} {
            if {$index % 2 == 0} {
                set top $last
            } else {
                set bottom $last
            }
        }
        lappend heads [list $bottom $top]
    }
    set all_heads [concat [lrepeat $left [list $tie $tie]] $heads [lrepeat $right [list $tie $tie]]]

    # Size the bars and sort the end nets onto column and gate tracks
    set width [dict get $resistor width]
    set count [llength $all_heads]
    set span [expr {$count * $width + ($count - 1) * [rule res_gap]}]
    set body [expr {[dict get $resistor length] - 2 * [rule res_end]}]
    set height [expr {2 * [rule res_head] + $body}]
    set column_nets {}
    if {$left + $right > 0} {
        lappend column_nets $tie
    }
    lappend column_nets $first
    set gate_nets {}
    if {$bars % 2 == 0} {
        lappend column_nets $last
    } else {
        lappend gate_nets $last
    }

    return [dict merge $resistor [dict create all_heads $all_heads span $span body $body \
        height $height track_drop [expr {$height - [rule res_head] + [rule track_top]}] \
        column_nets [unique $column_nets] gate_nets $gate_nets]]
}

# Place the tracks of a row
# Column tracks run over the diffusion (or a resistor's bottom heads) first
# and continue below it, and each one stays under the top of every strip
# whose columns it meets. Gate tracks, which also take a resistor's top end,
# start at the gate contacts and run above the tallest strip.
proc strip::row_tracks {row y0} {
    set limit [dict create]
    set gate_nets {}
    set highest $y0
    foreach strip $row {
        set top [expr {$y0 + [dict get $strip height]}]
        set highest [expr {max($highest, $top)}]
        foreach net [dict get $strip column_nets] {
            set y [expr {$top - [dict get $strip track_drop]}]
            if {[dict exists $limit $net]} {
                set y [expr {min($y, [dict get $limit $net])}]
            }
            dict set limit $net $y
        }
        lappend gate_nets {*}[dict get $strip gate_nets]
    }

    # Stack the column tracks downwards, highest limit first
    set track_y [dict create column {} gate {}]
    set y ""
    foreach {net y_limit} [lsort -stride 2 -index 1 -real -decreasing $limit] {
        if {$y ne ""} {
            set y_limit [expr {min($y_limit, $y - [rule track_pitch])}]
        }
        set y $y_limit
        dict set track_y column $net $y
    }
    set below [expr {max([rule row_bottom], $y0 - $y + [rule via1] / 2.0 + 0.03)}]

    # Stack the gate tracks upwards
    set count 0
    foreach net [unique $gate_nets] {
        dict set track_y gate $net [expr {$highest + [rule gate_track_first] + $count * [rule track_pitch]}]
        incr count
    }
    set above [expr {$highest - $y0 + [rule gate_track_first] \
        + ($count - 1) * [rule track_pitch] + [rule track_width] / 2.0}]
    return [list $track_y $below $above]
}

# Draw one strip with its diffusion at (x0, y0) on the tracks of its row, and
# return the x range that each of its tracks must cover
proc strip::draw_strip {strip type x0 y0 track_y} {
    variable layers
    set layer [dict get $layers $type]
    set width [dict get $strip width]
    set length [dict get $strip length]
    set column [rule column]
    set contact [rule contact]
    set contact_end [rule contact_end]
    set metal_half [expr {[rule metal_column] / 2.0}]
    set via1 [rule via1]
    set top [expr {$y0 + $width}]

    set reach [dict create]

    # Paint the diffusion, one piece between breaks
    set column_left [dict get $strip column_left]
    set start [lindex $column_left 0]
    set index 0
    foreach gate [concat [dict get $strip all_gates] |] {
        if {$gate eq "|"} {
            set end [expr {[lindex $column_left $index] + $column}]
            rect [dict get $layer diffusion] [expr {$x0 + $start}] $y0 [expr {$x0 + $end}] $top
            set start [lindex $column_left $index+1]
        }
        incr index
    }

    # Paint the gates and their contacts
    set pad_width [expr {min($length - 0.16, [rule gate_contact_max])}]
    set pad_bottom [expr {$top + [rule gate_gap]}]
    set pad_top [expr {$pad_bottom + $contact}]
    set all_gates [dict get $strip all_gates]
    lassign [dict get $strip dummies] left_dummies right_dummies
    set tied [expr {[dict get $strip dummygate] eq "column"}]
    set tie_reach {}
    set index 0
    foreach net $all_gates {
        if {$net eq "|"} {
            incr index
            continue
        }
        set left [expr {$x0 + [lindex $column_left $index] + $column}]
        set right [expr {$left + $length}]
        set centre [expr {($left + $right) / 2.0}]
        set pad_left [expr {$centre - $pad_width / 2.0}]
        set pad_right [expr {$centre + $pad_width / 2.0}]

        rect [dict get $layer gate] $left $y0 $right $top
        rect poly $left [expr {$y0 - [rule poly_end]}] $right $y0
        rect poly $left $top $right [expr {$pad_top + 0.05}]
        rect locali $pad_left [expr {$pad_bottom - 0.08}] $pad_right [expr {$pad_top + 0.08}]
        rect pc $pad_left $pad_bottom $pad_right $pad_top
        rect mcon $pad_left $pad_bottom $pad_right $pad_top

        # Leave a tied dummy's pad for the strap to its end column
        set dummy [expr {$index < $left_dummies || $index >= [llength $all_gates] - $right_dummies}]
        if {$tied && $dummy} {
            lappend tie_reach [expr {$pad_left - 0.03}] [expr {$pad_right + 0.03}]
            incr index
            continue
        }
        set y [dict get $track_y gate $net]
        rect metal1 [expr {$pad_left - 0.03}] [expr {$pad_bottom - 0.06}] \
            [expr {$pad_right + 0.03}] [expr {$y + $via1 / 2.0 + 0.03}]
        square via1 $centre $y $via1

        dict lappend reach gate,$net [expr {$pad_left - 0.03}] [expr {$pad_right + 0.03}]
        incr index
    }

    # Strap the tied dummies of each end to the end column in met1, above the
    # inner columns, so they need no track
    if {$tied} {
        set strap_bottom [expr {$pad_bottom - 0.06}]
        set strap_top [expr {$pad_top + 0.06}]
        set outer_left [expr {$x0 + $column / 2.0 - $metal_half}]
        set outer_right [expr {$x0 + [dict get $strip span] - $column / 2.0 + $metal_half}]
        set left_end [lindex $tie_reach [expr {2 * $left_dummies - 1}]]
        set right_end [lindex $tie_reach end-[expr {2 * $right_dummies - 1}]]
        rect metal1 $outer_left $top [expr {$outer_left + 2 * $metal_half}] $strap_top
        rect metal1 $outer_left $strap_bottom $left_end $strap_top
        rect metal1 [expr {$outer_right - 2 * $metal_half}] $top $outer_right $strap_top
        rect metal1 $right_end $strap_bottom $outer_right $strap_top
    }

    # Paint the source/drain columns
    set index 0
    foreach net [dict get $strip all_columns] {
        set centre [expr {$x0 + [lindex $column_left $index] + $column / 2.0}]
        set left [expr {$centre - $contact / 2.0}]
        set right [expr {$centre + $contact / 2.0}]
        set bottom [expr {$y0 + $contact_end}]
        set upper [expr {$top - $contact_end}]
        set y [dict get $track_y column $net]

        rect locali $left [expr {$bottom - 0.08}] $right [expr {$upper + 0.08}]
        rect [dict get $layer contact] $left $bottom $right $upper
        rect mcon $left $bottom $right $upper
        rect metal1 [expr {$centre - $metal_half}] [expr {min($y - $via1 / 2.0 - 0.03, $y0)}] \
            [expr {$centre + $metal_half}] $top
        square via1 $centre $y $via1

        dict lappend reach column,$net [expr {$centre - $metal_half}] [expr {$centre + $metal_half}]
        incr index
    }

    return [track_spans $reach $track_y]
}

# Turn the reach of every net into its track and the x range that it must cover
proc strip::track_spans {reach track_y} {
    set tracks {}
    dict for {key span} $reach {
        lassign [split $key ,] side net
        lappend tracks [list $net [dict get $track_y $side $net] \
            [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
    }
    return $tracks
}

# Draw one resistor with its bottom heads at (x0, y0) on the tracks of its
# row, and return the x range that each of its tracks must cover
proc strip::draw_resistor {resistor x0 y0 track_y} {
    set width [dict get $resistor width]
    set head [rule res_head]
    set pitch [expr {$width + [rule res_gap]}]
    set metal_half [expr {[rule metal_column] / 2.0}]
    set contact_half [expr {[rule contact] / 2.0}]
    set via1 [rule via1]
    set body_bottom [expr {$y0 + $head}]
    set body_top [expr {$body_bottom + [dict get $resistor body]}]
    set top [expr {$body_top + $head}]
    set all_heads [dict get $resistor all_heads]
    lassign [dict get $resistor dummies] left_dummies right_dummies
    set last_bar [expr {[llength $all_heads] - $right_dummies - 1}]

    set reach [dict create]

    # Paint the bars with their heads
    for {set index 0} {$index < [llength $all_heads]} {incr index} {
        set left [expr {$x0 + $index * $pitch}]
        set right [expr {$left + $width}]
        rect xpc $left $y0 $right $body_bottom
        rect uhrpoly $left $body_bottom $right $body_top
        rect xpc $left $body_top $right $top
    }

    # Join the bars in series, at the top after an even bar
    for {set index $left_dummies} {$index < $last_bar} {incr index} {
        set right [expr {$x0 + $index * $pitch + $width}]
        if {($index - $left_dummies) % 2 == 0} {
            rect locali $right $body_top [expr {$right + [rule res_gap]}] $top
        } else {
            rect locali $right $y0 [expr {$right + [rule res_gap]}] $body_bottom
        }
    }

    # Contact the heads that carry a net
    # A dummy's heads are strapped together in met1 over its body, so the
    # dummy is shorted on the ring net and needs one track only.
    set index 0
    foreach nets $all_heads {
        lassign $nets bottom_net top_net
        set centre [expr {$x0 + $index * $pitch + $width / 2.0}]
        set dummy [expr {$index < $left_dummies || $index > $last_bar}]
        if {$bottom_net ne ""} {
            set y [dict get $track_y column $bottom_net]
            set upper [expr {$dummy ? $top : $body_bottom}]
            rect mcon [expr {$centre - $contact_half}] [expr {$y0 + 0.1}] \
                [expr {$centre + $contact_half}] [expr {$body_bottom - 0.1}]
            rect metal1 [expr {$centre - $metal_half}] [expr {min($y - $via1 / 2.0 - 0.03, $y0)}] \
                [expr {$centre + $metal_half}] $upper
            square via1 $centre $y $via1
            dict lappend reach column,$bottom_net [expr {$centre - $metal_half}] [expr {$centre + $metal_half}]
        }
        if {$top_net ne ""} {
            rect mcon [expr {$centre - $contact_half}] [expr {$body_top + 0.1}] \
                [expr {$centre + $contact_half}] [expr {$top - 0.1}]
            if {!$dummy} {
                set y [dict get $track_y gate $top_net]
                rect metal1 [expr {$centre - $metal_half}] $body_top \
                    [expr {$centre + $metal_half}] [expr {$y + $via1 / 2.0 + 0.03}]
                square via1 $centre $y $via1
                dict lappend reach gate,$top_net [expr {$centre - $metal_half}] [expr {$centre + $metal_half}]
            }
        }
        incr index
    }

    return [track_spans $reach $track_y]
}

# Draw a tap ring around an inner box and return the ring's own track
proc strip::draw_ring {type x1 y1 x2 y2} {
    variable layers
    set layer [dict get $layers $type]
    set ring [rule ring_width]
    set inset 0.12
    set outer [list [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] [expr {$y2 + $ring}]]
    lassign $outer ox1 oy1 ox2 oy2

    # Paint the four sides
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] \
        [list $x2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        rect [dict get $layer tap] {*}$side
        rect locali {*}$side
    }
    set cuts [list \
        [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]] \
        [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$x1 - $inset}] [expr {$oy2 - $inset}]] \
        [list [expr {$x2 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]]]
    foreach cut $cuts {
        rect [dict get $layer tap_contact] {*}$cut
        rect mcon {*}$cut
    }
    foreach side $sides {
        rect metal1 {*}$side
    }

    # Add the well of a pfet group
    if {$type eq "pfet"} {
        set margin [rule well_margin]
        rect nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
    }

    # Drop a via on the lower right corner for the ring's track
    set x [expr {($x2 + $ox2) / 2.0}]
    set y [expr {($y1 + $oy1) / 2.0}]
    square via1 $x $y [rule via1]
    return [list $x $y [expr {$x - [rule via1] / 2.0 - 0.03}] [expr {$x + [rule via1] / 2.0 + 0.03}]]
}

# Place, route and write the cell
proc strip::write {} {
    variable cell
    variable groups
    variable ports
    variable scale

    if {$cell eq ""} {
        error "strip::write: no cell was started"
    }
    puts "strip: building $cell"

    # Open an empty cell
    # Create the cell in memory first, so that load never reads a file of the
    # same name from Magic's search path.
    units internal
    snap internal
    set scale [expr {round(1.0 / [cif scale out])}]
    if {![cellname list exists $cell]} {
        cellname create $cell
    }
    load $cell
    box values -10000000 -10000000 10000000 10000000
    select area
    delete
    drc off

    # Draw the groups from the bottom up, rings flush on the channel side
    set tracks {}
    set ring_width [rule ring_width]
    set margin_x [rule ring_margin_x]
    set margin_y [rule ring_margin_y]
    set y [expr {$ring_width + [rule well_margin]}]
    set strip_count 0
    set finger_count 0
    set resistor_count 0
    set previous ""
    foreach group $groups {
        set type [dict get $group type]
        set tie [dict get $group tie]
        if {[llength [dict get $group strips]] == 0} {
            error "strip::write: a $type group tied to $tie is empty"
        }

        # Keep the nwells of two pfet groups apart
        if {$previous eq "pfet" && $type eq "pfet"} {
            set y [expr {$y + [rule well_gap]}]
        } elseif {$previous ne ""} {
            set y [expr {$y + [rule group_gap]}]
        }
        set previous $type

        # Sort the strips into rows, each row growing to the left
        set rows {}
        set widest 0.0
        foreach strip [dict get $group strips] {
            if {[dict get $strip kind] eq "resistor"} {
                set strip [expand_resistor $strip $tie]
            } else {
                set strip [expand $strip $tie]
            }
            if {[dict get $strip place] eq "above"} {
                lappend rows [list $strip]
            } else {
                lset rows end [concat [lindex $rows end] [list $strip]]
            }
        }
        foreach row $rows {
            set row_width [expr {([llength $row] - 1) * [rule beside_gap]}]
            foreach strip $row {
                set row_width [expr {$row_width + [dict get $strip span]}]
            }
            set widest [expr {max($widest, $row_width)}]
        }

        set inner_bottom $y
        set inner_left [expr {-$widest - 2 * $margin_x}]
        # Size each row, then draw it on its own tracks
        set space $margin_y
        foreach row $rows {
            set y [expr {$y + $space}]
            set space [rule strip_gap]
            lassign [lrange [row_tracks $row 0.0] 1 2] below above
            set y0 [expr {$y + $below}]
            lassign [row_tracks $row $y0] track_y
            set x [expr {-$margin_x}]
            set merged [dict create]
            foreach strip $row {
                set x0 [expr {$x - [dict get $strip span]}]
                if {[dict get $strip kind] eq "resistor"} {
                    set drawn [draw_resistor $strip $x0 $y0 $track_y]
                } else {
                    set drawn [draw_strip $strip $type $x0 $y0 $track_y]
                }
                foreach track $drawn {
                    lassign $track net track_at left right
                    if {[dict exists $merged $net,$track_at]} {
                        lassign [lrange [dict get $merged $net,$track_at] 2 3] old_left old_right
                        set left [expr {min($left, $old_left)}]
                        set right [expr {max($right, $old_right)}]
                    }
                    dict set merged $net,$track_at [list $net $track_at $left $right]
                }
                set x [expr {$x0 - [rule beside_gap]}]
                if {[dict get $strip kind] eq "resistor"} {
                    incr resistor_count
                    puts [format "strip: %-16s res W=%g L=%g, %d bars in series, %d dummy bars, %.2f um wide" \
                        [dict get $strip name] [dict get $strip width] [dict get $strip length] \
                        [dict get $strip bars] [tcl::mathop::+ {*}[dict get $strip dummies]] [dict get $strip span]]
                } else {
                    incr strip_count
                    set fingers [llength [lsearch -all -exact -not [dict get $strip all_gates] |]]
                    set breaks [expr {[llength [dict get $strip all_gates]] - $fingers}]
                    incr finger_count $fingers
                    puts [format "strip: %-16s %s W=%g L=%g, %d fingers with dummies, %d breaks, %.2f um wide" \
                        [dict get $strip name] $type [dict get $strip width] [dict get $strip length] \
                        $fingers $breaks [dict get $strip span]]
                }
            }
            lappend tracks {*}[dict values $merged]
            set y [expr {$y0 + $above}]
        }
        set inner_top [expr {$y + $margin_y}]

        lassign [draw_ring $type $inner_left $inner_bottom 0.0 $inner_top] x ring_y left right
        lappend tracks [list $tie $ring_y $left $right]
        set y [expr {$inner_top + 2 * $ring_width}]
    }

    # Give a trunk to every port and every net with more than one track
    set count [dict create]
    foreach track $tracks {
        dict incr count [lindex $track 0]
    }
    dict for {net entry} $ports {
        if {![dict exists $count $net]} {
            error "strip::write: port $net is not on any strip or ring"
        }
    }
    set ordered [lsort -integer -index 0 [lmap {net entry} $ports {list [dict get $entry index] $net}]]
    set trunk_nets [lmap pair $ordered {lindex $pair 1}]
    dict for {net tracks_of_net} $count {
        if {$tracks_of_net > 1 && $net ni $trunk_nets} {
            lappend trunk_nets $net
        }
    }

    # Find the span of each trunk
    set trunk_span [dict create]
    foreach track $tracks {
        lassign $track net y
        if {$net in $trunk_nets} {
            dict lappend trunk_span $net $y
        }
    }
    set spans {}
    foreach net $trunk_nets {
        set bottom [expr {[tcl::mathfunc::min {*}[dict get $trunk_span $net]] - 0.2}]
        set top [expr {[tcl::mathfunc::max {*}[dict get $trunk_span $net]] + 0.2}]
        if {$top - $bottom < [rule trunk_length]} {
            set middle [expr {($top + $bottom) / 2.0}]
            set bottom [expr {$middle - [rule trunk_length] / 2.0}]
            set top [expr {$middle + [rule trunk_length] / 2.0}]
        }
        lappend spans [list $net $bottom $top]
    }

    # Pack the trunks into channel columns from the bottom up
    # Nets whose spans lie apart share a column, which keeps the channel narrow.
    set channel [expr {$ring_width + [rule well_margin] + [rule channel_gap]}]
    set gap [expr {[rule trunk_pitch] - [rule trunk_width]}]
    set column_top {}
    set trunk_x [dict create]
    set trunk_box [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net bottom top
        set index 0
        while {$index < [llength $column_top] && [lindex $column_top $index] + $gap > $bottom} {
            incr index
        }
        if {$index == [llength $column_top]} {
            lappend column_top $top
        } else {
            lset column_top $index $top
        }
        dict set trunk_x $net [expr {$channel + [rule trunk_width] / 2.0 + $index * [rule trunk_pitch]}]
        dict set trunk_box $net [list $bottom $top]
    }

    # Paint the met2 tracks, reaching into the channel where a trunk waits
    set half [expr {[rule track_width] / 2.0}]
    set label_box [dict create]
    foreach track $tracks {
        lassign $track net y left right
        set left [expr {$left - 0.05}]
        set right [expr {$right + 0.05}]
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            set right [expr {max($right, $x + [rule trunk_width] / 2.0 + 0.05)}]
            square via2 $x $y [rule via2]
        } elseif {![dict exists $label_box $net]} {
            dict set label_box $net [list metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]]
        }
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }

    # Paint the met3 trunks
    set trunk_half [expr {[rule trunk_width] / 2.0}]
    dict for {net x} $trunk_x {
        lassign [dict get $trunk_box $net] bottom top
        rect metal3 [expr {$x - $trunk_half}] $bottom [expr {$x + $trunk_half}] $top
        dict set label_box $net [list metal3 [expr {$x - $trunk_half}] $bottom [expr {$x + $trunk_half}] $top]
    }

    # Label every net, and make the ports
    dict for {net where} $label_box {
        lassign $where layer x1 y1 x2 y2
        box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
        label $net center $layer
        if {[dict exists $ports $net]} {
            set entry [dict get $ports $net]
            # Magic's port command fails when called inside a proc, so run it at global level
            uplevel #0 [list port make [dict get $entry index]]
            uplevel #0 [list port class [dict get $entry direction]]
            uplevel #0 [list port use [dict get $entry use]]
        }
    }

    # Write the views
    select top cell
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / double($scale)}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / double($scale)}]
    file mkdir build/mag build/gds
    set here [pwd]
    cd build/mag
    save $cell
    cd $here
    gds write build/gds/$cell.gds
    puts [format "strip: %s has %d strips, %d fingers, %d resistors, %d trunks in %d channel columns, %.2f x %.2f um (%.0f um2)" \
        $cell $strip_count $finger_count $resistor_count [llength $trunk_nets] [llength $column_top] \
        $width $height [expr {$width * $height}]]
    puts "strip: wrote build/mag/$cell.mag and build/gds/$cell.gds"
    return [list $width $height]
}
