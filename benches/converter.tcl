# Converter bench measurements

source [file join [file dirname [info script]] measure.tcl]

namespace eval converter {
    # Fourier sums take this many points in every period
    variable perPeriod 400
}

# Fail on anything in a list that is not a finite number
proc converter::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            measure::fail "$what holds '$value'"
        }
    }
}

# Check a record against its time points
proc converter::record {times values} {
    if {[llength $times] != [llength $values]} {
        measure::fail "a record has [llength $times] time points for [llength $values] values"
    }
    if {[llength $times] < 2} {
        measure::fail "a record of [llength $times] points is too short"
    }
    numbers "the time points" $times
    numbers "the record" $values
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1]} {
            measure::fail "the time points do not rise at point $k"
        }
    }
}

# Check a static sweep and return it rising in x
proc converter::sweep {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        measure::fail "a sweep has [llength $xs] inputs for [llength $ys] outputs"
    }
    if {[llength $xs] < 2} {
        measure::fail "a sweep of [llength $xs] points is too short"
    }
    numbers "the sweep inputs" $xs
    numbers "the sweep outputs" $ys
    if {[lindex $xs 0] > [lindex $xs end]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs $k-1]} {
            measure::fail "the sweep inputs are not monotonic at point $k"
        }
    }
    list $xs $ys
}

# Interpolate a rising sweep at x
# The index is guessed from the mean step and then walked, because measure::at scans the
# sweep from its start and the delay search looks up hundreds of thousands of points.
proc converter::lookup {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    set first [lindex $xs 0]
    set end [lindex $xs end]
    set slack [expr {1e-9 * ($end - $first)}]
    if {$x < $first - $slack || $x > $end + $slack} {
        measure::fail "input $x lies outside the sweep $first to $end"
    }
    set x [expr {min(max($x, $first), $end)}]
    set k [expr {min(max(int(($x - $first) / ($end - $first) * $last), 0), $last - 1)}]
    while {$k > 0 && [lindex $xs $k] > $x} {
        incr k -1
    }
    while {$k < $last - 1 && [lindex $xs $k+1] < $x} {
        incr k
    }
    set x0 [lindex $xs $k]
    set y0 [lindex $ys $k]
    expr {$y0 + ([lindex $ys $k+1] - $y0) * ($x - $x0) / ([lindex $xs $k+1] - $x0)}
}

# True when an amplitude is lost in the rounding of the values it came from
proc converter::negligible {amplitude values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    expr {$amplitude <= 1e-9 * $largest}
}

# Values on a uniform grid of count points from t0, linearly interpolated
proc converter::resample {times values t0 t1 count} {
    record $times $values
    numbers "the span" [list $t0 $t1]
    if {![string is integer -strict $count] || $count < 1} {
        measure::fail "a grid of '$count' points"
    }
    if {$t1 <= $t0} {
        measure::fail "the span $t0 to $t1 does not rise"
    }
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {$t0 < [lindex $times 0] - $slack || $t1 > [lindex $times end] + $slack} {
        measure::fail "the record from [lindex $times 0] to [lindex $times end] does not cover $t0 to $t1"
    }

    # walk the record once as the grid rises
    set step [expr {($t1 - $t0) / double($count)}]
    set last [expr {[llength $times] - 1}]
    set j 0
    set grid {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t0 + $k * $step}]
        while {$j < $last - 1 && [lindex $times $j+1] <= $t} {
            incr j
        }
        set ta [lindex $times $j]
        set va [lindex $values $j]
        lappend grid [expr {$va + ([lindex $values $j+1] - $va) * ($t - $ta) / ([lindex $times $j+1] - $ta)}]
    }
    return $grid
}

# Amplitude and phase of harmonic k of f from whole periods sampled on the Fourier grid from t0
# The phase is that of A sin(2 pi k f t + phase) with t counted from zero, not from t0, so that
# records measured over different spans compare directly.
proc converter::fourier {samples f t0 k} {
    variable perPeriod
    set pi [expr {acos(-1.0)}]
    set start [expr {fmod(2.0 * $pi * $k * $f * $t0, 2.0 * $pi)}]
    set turn [expr {2.0 * $pi * $k / $perPeriod}]
    set sine 0.0
    set cosine 0.0
    set n 0
    foreach value $samples {
        set angle [expr {$start + $turn * $n}]
        set sine [expr {$sine + $value * sin($angle)}]
        set cosine [expr {$cosine + $value * cos($angle)}]
        incr n
    }
    set sine [expr {2.0 * $sine / $n}]
    set cosine [expr {2.0 * $cosine / $n}]
    list [expr {hypot($sine, $cosine)}] [expr {atan2($cosine, $sine)}]
}

# Amplitude and phase of harmonic k over a whole number of periods from t0
proc converter::harmonic {times values f t0 periods k} {
    variable perPeriod
    numbers "the frequency and span start" [list $f $t0]
    if {$f <= 0} {
        measure::fail "a frequency of $f Hz"
    }
    if {![string is double -strict $periods] || $periods != round($periods) || $periods < 2} {
        measure::fail "the span must be a whole number of at least 2 periods, not '$periods'"
    }
    if {![string is integer -strict $k] || $k < 1 || $k >= $perPeriod / 2} {
        measure::fail "harmonic '$k' is not one from 1 to [expr {$perPeriod / 2 - 1}]"
    }
    record $times $values

    # check the span first, to name a short record
    set periods [expr {int(round($periods))}]
    set t1 [expr {$t0 + $periods / double($f)}]
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {$t0 < [lindex $times 0] - $slack} {
        measure::fail "the record starts at [lindex $times 0] s, after the span start $t0 s"
    }
    if {$t1 > [lindex $times end] + $slack} {
        measure::fail "the record ends at [lindex $times end] s, before the span end $t1 s"
    }

    set grid [resample $times $values $t0 $t1 [expr {$periods * $perPeriod}]]
    fourier $grid $f $t0 $k
}

# Static transfer applied to a list of inputs
proc converter::static_wave {staticX staticY inputs} {
    lassign [sweep $staticX $staticY] xs ys
    numbers "the inputs" $inputs
    lmap input $inputs {lookup $xs $ys $input}
}

# Fundamental of the output against that of the static transfer of the input, in dB
proc converter::rel_db {times vin iout staticX staticY f t0 periods} {
    record $times $vin
    set expected [static_wave $staticX $staticY $vin]
    set measured [lindex [harmonic $times $iout $f $t0 $periods 1] 0]
    set reference [lindex [harmonic $times $expected $f $t0 $periods 1] 0]

    # A flat static transfer leaves rounding noise at the fundamental, which is no reference.
    if {[negligible $reference $staticY]} {
        measure::fail "the static transfer has no fundamental at [expr {$f * 1e-6}] MHz"
    }
    if {$measured == 0} {
        measure::fail "the output has no fundamental at [expr {$f * 1e-6}] MHz"
    }
    expr {20.0 * log10($measured / $reference)}
}

# Frequency where readings in dB first fall to -3 dB, going up in frequency
proc converter::f3db {readings} {
    if {[llength $readings] == 0} {
        measure::fail "no bandwidth readings"
    }
    if {[llength $readings] % 2} {
        measure::fail "bandwidth readings need a value for every frequency: $readings"
    }
    numbers "the bandwidth readings" $readings
    set pairs {}
    foreach {f reading} $readings {
        if {$f <= 0} {
            measure::fail "a reading at $f MHz"
        }
        lappend pairs [list $f $reading]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k 0] == [lindex $pairs $k-1 0]} {
            measure::fail "two readings at [lindex $pairs $k 0] MHz"
        }
    }

    # A fall below the lowest reading cannot be placed, so the lowest is then an upper bound.
    lassign [lindex $pairs 0] f reading
    if {$reading <= -3.0} {
        return [list $f upper_bound]
    }

    # interpolate in log f across the first fall to -3 dB
    foreach pair [lrange $pairs 1 end] {
        lassign $pair above aboveReading
        if {$aboveReading <= -3.0} {
            set fraction [expr {($reading + 3.0) / ($reading - $aboveReading)}]
            return [list [expr {$f * pow($above / double($f), $fraction)}] crossing]
        }
        set f $above
        set reading $aboveReading
    }
    list $f lower_bound
}

# Third harmonic against the fundamental, in dBc
proc converter::hd3_dbc {times values f t0 periods} {
    set first [lindex [harmonic $times $values $f $t0 $periods 1] 0]
    set third [lindex [harmonic $times $values $f $t0 $periods 3] 0]
    if {[negligible $first $values]} {
        measure::fail "the record has no fundamental at [expr {$f * 1e-6}] MHz"
    }
    if {$third == 0} {
        measure::fail "the record has no third harmonic to measure"
    }
    expr {20.0 * log10($third / $first)}
}

# Largest departure of the output from the static transfer of the input delayed by delay
# The samples from first to last are judged, and an input time before the record takes its first input.
proc converter::departure {times vin iout xs ys first last delay} {
    set start [lindex $times 0]
    set sweepStart [lindex $xs 0]
    set sweepEnd [lindex $xs end]
    set slack [expr {1e-9 * ($sweepEnd - $sweepStart)}]
    set scale [expr {([llength $xs] - 1) / ($sweepEnd - $sweepStart)}]
    set sweepLast [expr {[llength $xs] - 2}]
    set j 0
    set worst 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set t [expr {[lindex $times $k] - $delay}]

        # interpolate the delayed input
        if {$t <= $start} {
            set input [lindex $vin 0]
        } else {
            while {[lindex $times $j+1] < $t} {
                incr j
            }
            set ta [lindex $times $j]
            set va [lindex $vin $j]
            set input [expr {$va + ([lindex $vin $j+1] - $va) * ($t - $ta) / ([lindex $times $j+1] - $ta)}]
        }

        # look up the static output, inline for speed
        if {$input < $sweepStart - $slack || $input > $sweepEnd + $slack} {
            measure::fail "input $input lies outside the sweep $sweepStart to $sweepEnd"
        }
        set input [expr {min(max($input, $sweepStart), $sweepEnd)}]
        set i [expr {min(max(int(($input - $sweepStart) * $scale), 0), $sweepLast)}]
        while {$i > 0 && [lindex $xs $i] > $input} {
            incr i -1
        }
        while {$i < $sweepLast && [lindex $xs $i+1] < $input} {
            incr i
        }
        set x0 [lindex $xs $i]
        set y0 [lindex $ys $i]
        set static [expr {$y0 + ([lindex $ys $i+1] - $y0) * ($input - $x0) / ([lindex $xs $i+1] - $x0)}]

        set gap [expr {abs([lindex $iout $k] - $static)}]
        if {$gap > $worst} {
            set worst $gap
        }
    }
    return $worst
}

# Least worst departure over pure delays from 0 to longest, and that delay
# A grid of 41 delays is refined by a golden-section search around its best point. A best delay
# at the end of the search fails, because a longer one could leave a smaller departure.
proc converter::dynamic_error {times vin iout staticX staticY t0 t1 longest} {
    record $times $vin
    record $times $iout
    lassign [sweep $staticX $staticY] xs ys
    numbers "the window and longest delay" [list $t0 $t1 $longest]
    if {$longest <= 0} {
        measure::fail "a longest delay of $longest s"
    }
    if {$t1 <= $t0} {
        measure::fail "the window $t0 to $t1 does not rise"
    }
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {$t0 < [lindex $times 0] - $slack || $t1 > [lindex $times end] + $slack} {
        measure::fail "the record from [lindex $times 0] to [lindex $times end] does not cover $t0 to $t1"
    }

    # find the samples in the window
    set first -1
    set last -1
    set k 0
    foreach t $times {
        if {$t >= $t0 - $slack && $t <= $t1 + $slack} {
            if {$first < 0} {
                set first $k
            }
            set last $k
        }
        incr k
    }
    if {$first < 0 || $last - $first < 2} {
        measure::fail "fewer than 3 points between $t0 and $t1"
    }

    # try a coarse grid of delays
    set spacing [expr {$longest / 40.0}]
    set best {}
    for {set k 0} {$k <= 40} {incr k} {
        set delay [expr {$k * $spacing}]
        set worst [departure $times $vin $iout $xs $ys $first $last $delay]
        if {$best eq {} || $worst < [lindex $best 0]} {
            set best [list $worst $delay]
        }
    }

    # refine between the grid neighbours of the best delay
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {max(0.0, [lindex $best 1] - $spacing)}]
    set b [expr {min($longest, [lindex $best 1] + $spacing)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set atC [departure $times $vin $iout $xs $ys $first $last $c]
    set atD [departure $times $vin $iout $xs $ys $first $last $d]
    for {set round 0} {$round < 30} {incr round} {
        if {$atC < $atD} {
            set b $d
            set d $c
            set atD $atC
            set c [expr {$b - $ratio * ($b - $a)}]
            set atC [departure $times $vin $iout $xs $ys $first $last $c]
        } else {
            set a $c
            set c $d
            set atC $atD
            set d [expr {$a + $ratio * ($b - $a)}]
            set atD [departure $times $vin $iout $xs $ys $first $last $d]
        }
    }
    foreach trial [list [list $atC $c] [list $atD $d]] {
        if {[lindex $trial 0] < [lindex $best 0]} {
            set best $trial
        }
    }

    lassign $best worst delay
    if {$delay > $longest - 0.01 * $spacing} {
        measure::fail "the best pure delay lies at the end of the search, [expr {$longest * 1e9}] ns"
    }
    list $worst $delay
}

# Largest deviation of a transfer from its endpoint line, in percent of the swing, and the swing
proc converter::endpoint_error {xs ys vlow vhigh} {
    lassign [sweep $xs $ys] xs ys
    numbers "the endpoints" [list $vlow $vhigh]
    if {$vhigh <= $vlow} {
        measure::fail "the endpoints $vlow and $vhigh do not rise"
    }
    set low [measure::at $xs $ys $vlow]
    set high [measure::at $xs $ys $vhigh]
    set swing [expr {$high - $low}]
    if {[negligible [expr {abs($swing)}] $ys]} {
        measure::fail "the transfer does not swing between $vlow and $vhigh"
    }

    set worst 0.0
    foreach x $xs y $ys {
        if {$x >= $vlow && $x <= $vhigh} {
            set line [expr {$low + $swing * ($x - $vlow) / ($vhigh - $vlow)}]
            set worst [expr {max($worst, abs($y - $line))}]
        }
    }
    list [expr {100.0 * $worst / abs($swing)}] $swing
}
