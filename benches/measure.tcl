# Bench measurement helpers

namespace eval measure {}

# Stop a measurement with a message that signoff and the tests both see
proc measure::fail {message} {
    puts "Error: $message"
    exit 1
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc measure::read_table {path {columns {}}} {
    if {![file readable $path]} {
        fail "missing table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        fail "table $path has [llength $lines] lines, too few"
    }
    set names [lindex $lines 0]
    if {[string is double -strict [lindex $names 0]]} {
        fail "table $path has no header line"
    }
    foreach name $columns {
        if {$name ni $names} {
            fail "table $path has no column $name"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            fail "table $path line $row has [llength $line] values for [llength $names] columns"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "table $path line $row holds '$value'"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Interpolate y at x on a monotonic sweep
proc measure::at {xs ys x} {
    set count [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * abs($last - $first)}]
    if {$x < min($first, $last) - $slack || $x > max($first, $last) + $slack} {
        fail "point $x lies outside the sweep $first to $last"
    }
    set x [expr {min(max($x, min($first, $last)), max($first, $last))}]
    for {set k 1} {$k < $count} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    fail "point $x not found in the sweep"
}

# Largest deviation of a transfer from clamp(g*(v - v0), low, high)
proc measure::deviation {xs ys gain centre low high} {
    set worst 0.0
    foreach x $xs y $ys {
        set model [expr {min($high, max($low, $gain * ($x - $centre)))}]
        set worst [expr {max($worst, abs($y - $model))}]
    }
    return $worst
}

# Fit gain and centre of a clipped line by minimax, the levels held
# A grid search that shrinks around its best point is used because the
# clipped model makes the deviation non-smooth in both parameters.
proc measure::clip_fit {xs ys low high} {
    set quarter [expr {($high - $low) / 4.0}]
    set lower [crossing $xs $ys [expr {$low + $quarter}]]
    set upper [crossing $xs $ys [expr {$high - $quarter}]]
    set gain [expr {2.0 * $quarter / ($upper - $lower)}]
    set centre [expr {[crossing $xs $ys [expr {($high + $low) / 2.0}]] - ($high + $low) / 2.0 / $gain}]
    set gainSpan [expr {0.15 * $gain}]
    set centreSpan 0.02
    set best [deviation $xs $ys $gain $centre $low $high]
    for {set round 0} {$round < 8} {incr round} {
        set bestGain $gain
        set bestCentre $centre
        for {set i -5} {$i <= 5} {incr i} {
            for {set j -5} {$j <= 5} {incr j} {
                set trialGain [expr {$gain + $i * $gainSpan / 5.0}]
                set trialCentre [expr {$centre + $j * $centreSpan / 5.0}]
                set value [deviation $xs $ys $trialGain $trialCentre $low $high]
                if {$value < $best} {
                    set best $value
                    set bestGain $trialGain
                    set bestCentre $trialCentre
                }
            }
        }
        set gain $bestGain
        set centre $bestCentre
        set gainSpan [expr {$gainSpan / 3.0}]
        set centreSpan [expr {$centreSpan / 3.0}]
    }
    return [list $best $gain $centre]
}

# First x at which a sweep crosses a level
proc measure::crossing {xs ys level} {
    set count [llength $xs]
    for {set k 1} {$k < $count} {incr k} {
        set y0 [expr {[lindex $ys [expr {$k - 1}]] - $level}]
        set y1 [expr {[lindex $ys $k] - $level}]
        if {$y0 == 0} {
            return [lindex $xs [expr {$k - 1}]]
        }
        if {$y0 * $y1 < 0 || $y1 == 0} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set x1 [lindex $xs $k]
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    fail "the sweep never crosses $level"
}

# Keep the points of a sweep between two x values
proc measure::slice {xs ys from to} {
    set keptX {}
    set keptY {}
    foreach x $xs y $ys {
        if {$x >= $from && $x <= $to} {
            lappend keptX $x
            lappend keptY $y
        }
    }
    if {[llength $keptX] < 3} {
        fail "fewer than 3 points between $from and $to"
    }
    return [list $keptX $keptY]
}

# Distance from a point to where a sweep leaves a band around its value there
# Returns the distances below and above; a side that never leaves the band
# returns the distance to the sweep end, which is then a lower bound.
proc measure::band_edges {xs ys centre tolerance} {
    set reference [at $xs $ys $centre]
    set below [expr {$centre - [lindex $xs 0]}]
    set above [expr {[lindex $xs end] - $centre}]

    # Put the centre into the sweep, so that a band narrower than the sample step still has edges
    set sweepX {}
    set sweepY {}
    set placed 0
    foreach x $xs y $ys {
        if {!$placed && $x >= $centre} {
            lappend sweepX $centre
            lappend sweepY $reference
            set placed 1
        }
        lappend sweepX $x
        lappend sweepY $y
    }

    set previous {}
    foreach x $sweepX y $sweepY {
        set excess [expr {abs($y - $reference) - $tolerance}]
        if {$previous ne {}} {
            lassign $previous x0 e0
            if {$e0 <= 0 && $excess > 0 && $x >= $centre} {
                set edge [expr {$x0 + ($x - $x0) * (0 - $e0) / ($excess - $e0)}]
                set above [expr {min($above, $edge - $centre)}]
            }
            if {$e0 > 0 && $excess <= 0 && $x0 < $centre} {
                set edge [expr {$x0 + ($x - $x0) * $e0 / ($e0 - $excess)}]
                set below [expr {$centre - $edge}]
            }
        }
        set previous [list $x $excess]
    }
    return [list $below $above]
}

# Print a figure the way signoff reads it
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Read the key and value lines a deck echoed
proc measure::read_setup {path keys} {
    if {![file readable $path]} {
        fail "missing setup $path"
    }
    set handle [open $path]
    set setup [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 2} {
            dict set setup [lindex $line 0] [lindex $line 1]
        }
    }
    close $handle
    foreach key $keys {
        if {![dict exists $setup $key] || ![string is double -strict [dict get $setup $key]]} {
            fail "setup $path has no number for $key"
        }
    }
    return $setup
}
