# Target functions

namespace eval kenseg::target {
    # Rail of the paper's targets
    variable rail 5.0
    variable names {linear arctan exponential}
}

# Shape of a target on the configured supply, increasing in vin
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section IV-A and IV-B
# The paper's arctan and exponential are set on a 5 V rail, so vin is mapped onto that rail first.
# Signs are chosen so that every shape rises, because the converter sinks more current at higher input.
proc kenseg::target::shape {function vin vdd} {
    variable rail
    set x [expr {$vin * $rail / $vdd}]
    switch -- $function {
        linear {
            return [expr {double($x)}]
        }
        arctan {
            return [expr {atan(($x - 2.5) / 1.6)}]
        }
        exponential {
            return [expr {exp(($x - 5.0) / 7.21)}]
        }
        default {
            error "unknown function '$function', expected one of: [join $kenseg::target::names {, }]"
        }
    }
}

# Inverse of the shape
proc kenseg::target::inverse {function value vdd} {
    variable rail
    switch -- $function {
        linear {
            set x $value
        }
        arctan {
            set x [expr {2.5 + 1.6 * tan($value)}]
        }
        exponential {
            if {$value <= 0} {
                error "exponential inverse needs a positive value, got $value"
            }
            set x [expr {5.0 + 7.21 * log($value)}]
        }
        default {
            error "unknown function '$function', expected one of: [join $kenseg::target::names {, }]"
        }
    }
    expr {$x * $vdd / $rail}
}

# Target output current, scaled so that vlow and vhigh give -swing/2 and +swing/2
proc kenseg::target::current {function vin vlow vhigh vdd swing} {
    set low [shape $function $vlow $vdd]
    set high [shape $function $vhigh $vdd]
    expr {$swing * (([shape $function $vin $vdd] - $low) / ($high - $low) - 0.5)}
}

# Input that gives a target output current
proc kenseg::target::input {function current vlow vhigh vdd swing} {
    set low [shape $function $vlow $vdd]
    set high [shape $function $vhigh $vdd]
    inverse $function [expr {$low + ($current / $swing + 0.5) * ($high - $low)}] $vdd
}

# Breakpoints at equal output steps
# Every segment clips at the same Icut, so segment k spans output levels k and k + 1 of n + 1.
proc kenseg::target::breakpoints {function vlow vhigh vdd segments} {
    set points [list]
    for {set k 0} {$k <= $segments} {incr k} {
        set level [expr {double($k) / $segments - 0.5}]
        lappend points [input $function $level $vlow $vhigh $vdd 1.0]
    }
    return $points
}

# Piecewise-linear line through vertices at the equal output levels, clipped outside them
proc kenseg::target::line {points vin} {
    set segments [expr {[llength $points] - 1}]
    if {$vin <= [lindex $points 0]} {
        return -0.5
    }
    for {set k 0} {$k < $segments} {incr k} {
        set left [lindex $points $k]
        set right [lindex $points $k+1]
        if {$vin <= $right} {
            return [expr {($k + ($vin - $left) / ($right - $left)) / $segments - 0.5}]
        }
    }
    return 0.5
}

# Largest deviation of the line from the target between two inputs
# The output error is a share of the output swing. The input error is read through the inverse of the
# target, as Section IV-B of the paper does, and is a share of the input range.
proc kenseg::target::deviation {function points from to vlow vhigh vdd {measure output} {steps 80}} {
    set worst 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set vin [expr {$from + ($to - $from) * $step / double($steps)}]
        set level [line $points $vin]
        if {$measure eq "output"} {
            set error [expr {$level - [current $function $vin $vlow $vhigh $vdd 1.0]}]
        } else {
            set error [expr {($vin - [input $function $level $vlow $vhigh $vdd 1.0]) / ($vhigh - $vlow)}]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# Inherent error of a set of breakpoints over the input range
proc kenseg::target::inherent_error {function points vlow vhigh vdd {measure output}} {
    set edges [lsort -real -unique [concat $vlow $vhigh [lmap point $points {
        expr {$point > $vlow && $point < $vhigh ? $point : [continue]}
    }]]]
    set worst 0.0
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set worst [expr {max($worst, [deviation $function $points $from $to $vlow $vhigh $vdd $measure 40])}]
    }
    return $worst
}

# Breakpoints moved along the input to lower the inherent error
# The search lowers the input error by default, the measure of the arctan row. The output levels stay at equal steps, because every segment clips at the same Icut. Each vertex
# in turn is moved by a golden-section search over the span of its two neighbours, and a move is
# kept only when it lowers the local error, so the result is never worse than the equal-step chords.
proc kenseg::target::fitted {function vlow vhigh vdd segments {measure input}} {
    set points [breakpoints $function $vlow $vhigh $vdd $segments]
    if {$function eq "linear"} {
        return $points
    }
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set pass 0} {$pass < 8} {incr pass} {
        for {set k 0} {$k <= $segments} {incr k} {
            set low [expr {$k == 0 ? $vlow - 0.5 * ([lindex $points 1] - $vlow) : [lindex $points $k-1]}]
            set high [expr {$k == $segments ? $vhigh + 0.5 * ($vhigh - [lindex $points end-1]) : [lindex $points $k+1]}]
            set from [expr {max($vlow, $low)}]
            set to [expr {min($vhigh, $high)}]
            set best [deviation $function $points $from $to $vlow $vhigh $vdd $measure]
            set a [expr {$low + 0.02 * ($high - $low)}]
            set b [expr {$high - 0.02 * ($high - $low)}]
            for {set step 0} {$step < 24} {incr step} {
                set c [expr {$b - $ratio * ($b - $a)}]
                set d [expr {$a + $ratio * ($b - $a)}]
                set trial_c [deviation $function [lreplace $points $k $k $c] $from $to $vlow $vhigh $vdd $measure]
                set trial_d [deviation $function [lreplace $points $k $k $d] $from $to $vlow $vhigh $vdd $measure]
                if {$trial_c < $trial_d} {
                    set b $d
                } else {
                    set a $c
                }
            }
            set moved [expr {($a + $b) / 2.0}]
            set trial [deviation $function [lreplace $points $k $k $moved] $from $to $vlow $vhigh $vdd $measure]
            if {$trial < $best} {
                lset points $k $moved
            }
        }
    }
    return $points
}
