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

# Step of a uniform sweep
# A sweep whose steps differ by more than a thousandth fails, because the glitch search indexes it directly.
proc measure::grid_step {xs} {
    set count [llength $xs]
    if {$count < 3} {
        fail "a grid of $count points is too short"
    }
    set step [expr {([lindex $xs end] - [lindex $xs 0]) / ($count - 1)}]
    if {$step <= 0} {
        fail "the grid does not rise"
    }
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            fail "the grid is not uniform at point $k"
        }
    }
    return $step
}

# Interpolate y at x on a uniform grid from x0
proc measure::on_grid {x0 step ys x} {
    set last [expr {[llength $ys] - 1}]
    set position [expr {($x - $x0) / $step}]
    if {$position < -1e-6 || $position > $last + 1e-6} {
        fail "point $x lies outside the grid"
    }
    set k [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set fraction [expr {$position - $k}]
    set y0 [lindex $ys $k]
    expr {$y0 + ([lindex $ys [expr {$k + 1}]] - $y0) * $fraction}
}

# Charge of the departure of an output from the static transfer of its input delayed by delay
# The times are a uniform grid, and so is the static sweep.
proc measure::departure {times vin iout staticX staticY from to delay} {
    set t0 [lindex $times 0]
    set step [expr {([lindex $times end] - $t0) / ([llength $times] - 1)}]
    set s0 [lindex $staticX 0]
    set staticStep [expr {([lindex $staticX end] - $s0) / ([llength $staticX] - 1)}]
    set lowest [expr {min($s0, [lindex $staticX end])}]
    set highest [expr {max($s0, [lindex $staticX end])}]
    set first [expr {max(0, int(ceil(($from - $t0) / $step - 1e-9)))}]
    set last [expr {min([llength $times] - 1, int(floor(($to - $t0) / $step + 1e-9)))}]
    if {$last - $first < 2} {
        fail "fewer than 3 points between $from and $to"
    }
    set charge 0.0
    set previous {}
    for {set k $first} {$k <= $last} {incr k} {
        set earlier [expr {$t0 + $k * $step - $delay}]
        set input [expr {$earlier <= $t0 ? [lindex $vin 0] : [on_grid $t0 $step $vin $earlier]}]
        set input [expr {min(max($input, $lowest), $highest)}]
        set gap [expr {abs([lindex $iout $k] - [on_grid $s0 $staticStep $staticY $input])}]
        if {$previous ne {}} {
            set charge [expr {$charge + 0.5 * ($gap + $previous) * $step}]
        }
        set previous $gap
    }
    return $charge
}

# Smallest departure charge over pure delays from 0 to longest, and that delay
# A grid of 40 delays is refined by a golden-section search around its best point. A best delay
# at the end of the search fails, because a longer one could give less charge.
proc measure::glitch {times vin iout staticX staticY from to longest} {
    grid_step $times
    grid_step $staticX
    set best {}
    for {set k 0} {$k <= 40} {incr k} {
        set delay [expr {$longest * $k / 40.0}]
        set charge [departure $times $vin $iout $staticX $staticY $from $to $delay]
        if {$best eq {} || $charge < [lindex $best 0]} {
            set best [list $charge $delay]
        }
    }
    set spacing [expr {$longest / 40.0}]
    set a [expr {max(0.0, [lindex $best 1] - $spacing)}]
    set b [expr {min($longest, [lindex $best 1] + $spacing)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 16} {incr round} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[departure $times $vin $iout $staticX $staticY $from $to $c] < [departure $times $vin $iout $staticX $staticY $from $to $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    set delay [expr {($a + $b) / 2.0}]
    set charge [departure $times $vin $iout $staticX $staticY $from $to $delay]
    if {$charge > [lindex $best 0]} {
        lassign $best charge delay
    }
    if {$delay > $longest - 0.01 * $spacing} {
        fail "the best pure delay lies at the end of the search, [expr {$longest * 1e9}] ns"
    }
    list $charge $delay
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

# Shift of a follower at one input level
proc measure::shift {vin vout level} {
    expr {[at $vin $vout $level] - $level}
}

# Spread of one figure over several conditions
proc measure::spread {values} {
    if {[llength $values] < 2} {
        fail "a spread needs at least two values, not [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "spread of '$value'"
        }
    }
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Largest error of a follower output against its static transfer, where the static output lies in a band
# The static transfer is a dc sweep of the same circuit, and only samples whose static output falls
# between low and high count, because the segments that the follower serves work only there.
proc measure::tracking {times vin vout static_in static_out low high} {
    if {[llength $times] != [llength $vin] || [llength $times] != [llength $vout]} {
        fail "tracking needs equal lengths of time, input and output"
    }
    set worst ""
    foreach v $vin out $vout {
        if {$v < [lindex $static_in 0] || $v > [lindex $static_in end]} {
            continue
        }
        set expected [at $static_in $static_out $v]
        if {$expected < $low || $expected > $high} {
            continue
        }
        set error [expr {abs($out - $expected)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        fail "no sample of the output lies between $low and $high V"
    }
    return $worst
}
