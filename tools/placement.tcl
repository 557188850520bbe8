#!/usr/bin/env tclsh
# Segment placement study

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {devices equations targets params refdac size ngspice} {
    source [file join $root lib kenseg $part.tcl]
}
set folder [file join $root build size_dev placement]
set output [file join $root doc placement.md]
set params [file join $root designs pwl8 pwl8.params]
set corners {tt ss ff}
set temperatures {-40 27 125}
set widths {1 2 4 8 16}
set follower_current 2e-6
set headroom 0.2
set margin_min 0.050

set sizing [kenseg::params::read $params {segment itail_ua icut_ua}]
set icut [expr {[dict get $sizing icut_ua] * 1e-6}]
set itail [expr {[dict get $sizing itail_ua] * 1e-6}]
set segments [dict get $sizing segment]
set half [expr {[dict get [lindex $segments 0] width] / 2.0}]

# Take the trimmed tail code of a PSF-only segment, where the chain gain is closest to one
foreach segment $segments {
    if {[dict get $segment followers] eq "psf"} {
        set codes [dict get $segment trim_codes]
        break
    }
}

# Write one deck per corner
# The module window is swept at the trimmed tail current of each temperature, and every follower
# width is swept over the whole input range on its own input.
proc deck {corner} {
    global root temperatures widths follower_current codes itail half
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set n sky130_fd_pr__nfet_g5v0d10v5
    set p sky130_fd_pr__pfet_g5v0d10v5
    set lines [list "* placement sweeps at $corner" ".lib $lib $corner" \
        ".include [file join $root build netlist module.spice]" \
        ".include [file join $root benches continuation.spice]" \
        "Vdd vdd 0 3.3" "Vdc vdd_clamp 0 3.3" "Vsc vss_clamp 0 0" "Vout iout 0 1.65" \
        "Vcm vrefp 0 2.45" "Vdiff vdiff 0 0" "Ein vinp vrefp vdiff 0 1" \
        "Itail vdd itail 2.5u" "Icut vdd icut 2u" \
        "Xdut vinp vrefp iout itail icut vdd_clamp vss_clamp vdd 0 module" \
        "Vin fin 0 1.0"]
    foreach width $widths {
        lappend lines "Ip$width vdd p$width $follower_current" \
            "Xp$width 0 fin p$width p$width $p W=$width L=1 nf=1" \
            "In$width n$width 0 $follower_current" \
            "Xn$width vdd fin n$width 0 $n W=$width L=1 nf=1"
    }
    lappend lines ".control" "set wr_singlescale"
    foreach temp $temperatures {
        set code [dict get $codes $corner,$temp]
        set reference [expr {$itail * [kenseg::size::ptat $temp] * [kenseg::size::scale $code] / 4.0}]
        lappend lines "option temp=$temp" "alter itail dc=$reference"
        foreach {side vdiff} [list low [expr {-$half}] mid 0 high $half] {
            lappend lines "alter vdiff dc=$vdiff" "dc vcm 1.0 3.3 0.01" "let isink = -i(vout)" \
                "wrdata window_${temp}_$side isink"
        }
        set vectors [list]
        foreach width $widths {
            lappend vectors v(p$width) v(n$width)
        }
        lappend lines "dc vin 0 3.3 0.01" "wrdata followers_$temp $vectors"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Read a wrdata table of one scale and several vectors
proc table {file} {
    set rows [list]
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} {
            lappend rows $line
        }
    }
    close $handle
    return $rows
}

# Linear interpolation in a column
proc at {rows column x} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $x} {
            set x0 [lindex $previous 0]
            set x1 [lindex $row 0]
            if {$x1 == $x0} {
                return [lindex $row $column]
            }
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $row
    }
    return [lindex $rows end $column]
}

# Ends of the band around 2.45 V where the output stays within 1% of Icut of its level there
proc band {rows tolerance} {
    set centre 2.45
    set reference [at $rows 1 $centre]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    foreach row $rows {
        lassign $row x y
        if {abs($y - $reference) > $tolerance} {
            if {$x < $centre} {
                set low $x
            } elseif {$x < $high} {
                set high $x
            }
        }
    }
    return [list $low $high]
}

# Run the sweeps
set windows [dict create]
set transfers [dict create]
foreach corner $corners {
    puts "placement: sweeping the module and followers at $corner"
    set log [kenseg::ngspice::batch $folder $corner [deck $corner]]
    foreach temp $temperatures {
        set low 0.0
        set high 3.3
        foreach side {low mid high} {
            lassign [band [table [file join $folder window_${temp}_$side]] [expr {0.01 * $icut}]] edge_low edge_high
            set low [expr {max($low, $edge_low)}]
            set high [expr {min($high, $edge_high)}]
        }
        dict set windows $corner,$temp [list $low $high]
        dict set transfers $corner,$temp [table [file join $folder followers_$temp]]
        puts [format "placement: %s %s C window %.2f to %.2f V" $corner $temp $low $high]
    }
}

# Apply a chain to a voltage through the swept transfers
# Columns alternate PSF and NSF for each width, so the PSF of width index k is column 2k + 1.
proc chain {rows kinds chosen vin} {
    global widths
    set v $vin
    foreach kind $kinds width $chosen {
        set column [expr {2 * [lsearch $widths $width] + ($kind eq "psf" ? 1 : 2)}]
        set v [at $rows $column $v]
    }
    return $v
}

# Margin of a chain at one condition, headroom of the follower sources included
# Returns the margin and what limits it.
proc margin {centre kinds chosen corner temp} {
    global windows transfers headroom
    set rows [dict get $transfers $corner,$temp]
    lassign [dict get $windows $corner,$temp] low high
    set reference [chain $rows $kinds $chosen $centre]
    set result [list [expr {$reference - $low}] "lower end"]
    if {$high - $reference < [lindex $result 0]} {
        set result [list [expr {$high - $reference}] "upper end"]
    }
    set v $centre
    foreach kind $kinds width $chosen {
        set v [chain $rows [list $kind] [list $width] $v]
        set room [expr {$kind eq "psf" ? 3.3 - $headroom - $v : $v - $headroom}]
        if {$room < [lindex $result 0]} {
            set result [list $room "[string toupper $kind] headroom"]
        }
    }
    return $result
}

# Choose every segment's chain
set rows [list]
set margins [list]
foreach segment $segments {
    set centre [dict get $segment centre]
    set best {}
    foreach {kinds chosen} [kenseg::size::candidates] {
        set worst 1e9
        set each [dict create]
        foreach corner $corners {
            foreach temp $temperatures {
                lassign [margin $centre $kinds $chosen $corner $temp] value limit
                dict set each $corner,$temp $value
                if {$value < $worst} {
                    set worst $value
                    set where "$corner $temp C, $limit"
                }
            }
        }
        set placed [expr {$worst >= $margin_min}]
        if {$best eq {}} {
            set best [list $placed $worst $kinds $chosen $each $where]
            continue
        }
        lassign $best best_placed best_worst best_kinds
        if {($placed && !$best_placed)
            || ($placed && $best_placed && [llength $kinds] < [llength $best_kinds])
            || ($placed == $best_placed && (!$placed || [llength $kinds] == [llength $best_kinds]) && $worst > $best_worst)} {
            set best [list $placed $worst $kinds $chosen $each $where]
        }
    }
    lassign $best placed worst kinds chosen each where
    set index [dict get $segment index]
    puts [format "placement: segment %d at %.3f V, %s, worst margin %.1f mV" $index $centre [join $kinds " then "] [expr {$worst * 1e3}]]
    lappend rows [format "| %d | %.3f V | nfet | %s | %s | %.0f mV | %s | %s |" $index $centre [join $kinds " then "] \
        [join [lmap width $chosen {string cat $width /1}] ", "] [expr {$worst * 1e3}] $where [expr {$placed ? "placed" : "pending"}]]
    set line "| $index |"
    foreach corner $corners {
        foreach temp $temperatures {
            append line [format " %.0f |" [expr {[dict get $each $corner,$temp] * 1e3}]]
        }
    }
    lappend margins $line
}

# Document text around the swept tables
set head {# Segment placement

Every segment of pwl8 uses the nfet-input module, and its follower chain is chosen from ngspice sweeps of the drawn module and of the followers at tt, ss and ff and -40, 27 and 125 C. @SUMMARY@

The tables were made by this run. The first command writes designs/pwl8/pwl8.params, whose trimmed tail codes set the tail current of each sweep, and the second runs the sweeps (one ngspice process per corner) and writes this file.

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3 -draft
    tclsh tools/placement.tcl

## Window

The window is the range of vrefp over which the module output at vinp - vrefp of 0 and of plus and minus half a segment width (0.169 V) stays within 1% of Icut of its value at vrefp = 2.45 V. This is the definition of the mod_dc window row, so a segment whose shifted reference sits 50 mV inside these ends meets that row. The tail reference runs at the trimmed code of each condition, so the tail current rises about 1.6 times from 27 to 125 C while gm stays at 11.85 uA/V.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
@WINDOWS@

## Placement

Each segment centre is shifted by its chain and compared with the window at every condition. The chains are PSF, NSF, NSF then PSF, PSF then PSF and NSF then NSF, every follower at 2 uA and L = 1 um with W from 1 to 16 um. A follower whose source comes within 0.2 V of the rail it is biased from counts that shortfall as margin. The chain with the fewest followers that gives 50 mV is kept, or else the one with the best worst-case margin.

| segment | centre | pair | followers per path | follower W/L | worst margin | worst at | state |
|---|---|---|---|---|---|---|---|
@PLACEMENT@

## Margins in mV

| segment | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
@MARGINS@

## Pending segments

The placement table gives the condition and the limit at which each pending segment has its best worst-case margin. At 125 C the window narrows to about 0.5 V, because the trimmed tail current is about 1.6 times its 27 C value, so that is where most segments are lost.

The pfet-input variant module_p and a lower pair overdrive were not part of this study. Either of them, or a tail law that lets gm fall at 125 C within the trim, is needed before the pending segments can be drawn.

Note that `kenseg size` computes its window margins from the square-law Vmin and Vmax of the paper. At tt and 27 C its window for the reference reaches about 0.05 V lower and 0.2 V higher than the swept window above, so size accepts placements that this study rejects. The swept table decides.
}

# Write the window and placement tables into the document
set placed_list [list]
set pending_list [list]
foreach row $rows {
    set index [string trim [lindex [split $row |] 1]]
    if {[string match "*| placed |" $row]} {
        lappend placed_list $index
    } else {
        lappend pending_list $index
    }
}
set summary "Segments [join $placed_list {, }] are placed with at least 50 mV of window margin at every condition."
if {[llength $pending_list]} {
    append summary " Segments [join $pending_list {, }] are pending, because no chain of the study places them."
}
set window_rows [list]
foreach corner $corners {
    set line "| $corner |"
    foreach temp $temperatures {
        lassign [dict get $windows $corner,$temp] low high
        append line [format " %.2f to %.2f V |" $low $high]
    }
    lappend window_rows $line
}
set handle [open $output w]
puts -nonewline $handle [string map [list @SUMMARY@ $summary @WINDOWS@ [join $window_rows "\n"] @PLACEMENT@ [join $rows "\n"] @MARGINS@ [join $margins "\n"]] $head]
close $handle
puts "placement: wrote [file tail $output]"
