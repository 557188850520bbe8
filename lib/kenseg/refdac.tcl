# Reference DAC range from module mismatch

namespace eval kenseg::refdac {}

# Read module samples, one line each of step height in uA and input-referred offset in mV
# The first line that is no comment names the columns.
proc kenseg::refdac::read_samples {path} {
    if {![file readable $path]} {
        error "refdac: missing sample file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    while {[llength $lines] && [string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set header [lindex $lines 0]
    set stepColumn [lsearch -exact $header step_ua]
    set offsetColumn [lsearch -exact $header offset_mv]
    if {$stepColumn < 0 || $offsetColumn < 0} {
        error "refdac: $path has no header with step_ua and offset_mv"
    }
    set samples {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {[llength $line] != [llength $header]} {
            error "refdac: $path line $row has [llength $line] values for [llength $header] columns"
        }
        set step [lindex $line $stepColumn]
        set offset [lindex $line $offsetColumn]
        foreach value [list $step $offset] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "refdac: $path line $row holds '$value'"
            }
        }
        if {$step <= 0} {
            error "refdac: $path line $row has a step of $step uA, which is no step"
        }
        lappend samples [list $step $offset]
    }
    if {[llength $samples] < 2} {
        error "refdac: $path has [llength $samples] samples, too few for a sigma"
    }
    return $samples
}

# Reference shift of every segment, in mV, that puts its centre on the endpoint line
# Segment i of N has the nominal centre vlow + (i - 0.5) * (vhigh - vlow) / N. Its output midpoint lies
# at the sum of the steps below it plus half its own, and the endpoint line through the swing reaches
# that level at vlow + (vhigh - vlow) * level / swing. The offset moves the segment's own centre.
proc kenseg::refdac::shifts {steps offsets vlow vhigh} {
    set count [llength $steps]
    if {$count < 1 || [llength $offsets] != $count} {
        error "refdac: [llength $steps] steps and [llength $offsets] offsets do not make a converter"
    }
    set swing [tcl::mathop::+ {*}$steps]
    set span [expr {double($vhigh) - $vlow}]
    set below 0.0
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set step [lindex $steps $i]
        set level [expr {$below + $step / 2.0}]
        set onLine [expr {$vlow + $span * $level / $swing}]
        set nominal [expr {$vlow + ($i + 0.5) * $span / $count}]
        lappend result [expr {1000.0 * ($onLine - $nominal) - [lindex $offsets $i]}]
        set below [expr {$below + $step}]
    }
    return $result
}

# Mean and sigma of the shift of every segment over converters built from the samples
# Each converter takes N samples drawn with a fixed seed, so the result repeats.
proc kenseg::refdac::spread {samples segments draws seed vlow vhigh} {
    if {$draws < 2} {
        error "refdac: $draws converters give no sigma"
    }
    expr {srand($seed)}
    set count [llength $samples]
    set sums [lrepeat $segments 0.0]
    set squares [lrepeat $segments 0.0]
    for {set draw 0} {$draw < $draws} {incr draw} {
        set steps {}
        set offsets {}
        for {set i 0} {$i < $segments} {incr i} {
            lassign [lindex $samples [expr {int(rand() * $count)}]] step offset
            lappend steps $step
            lappend offsets $offset
        }
        set i 0
        foreach shift [shifts $steps $offsets $vlow $vhigh] {
            lset sums $i [expr {[lindex $sums $i] + $shift}]
            lset squares $i [expr {[lindex $squares $i] + $shift * $shift}]
            incr i
        }
    }
    set result {}
    # Sigma about the mean, with the sample correction
    foreach sum $sums square $squares {
        set mean [expr {$sum / $draws}]
        set variance [expr {max(0.0, ($square - $draws * $mean * $mean) / ($draws - 1))}]
        lappend result [list $mean [expr {sqrt($variance)}]]
    }
    return $result
}

# Whether every shift of a converter lies within plus and minus range
proc kenseg::refdac::covers {range shifts} {
    foreach shift $shifts {
        if {abs($shift) > $range} {
            return 0
        }
    }
    return 1
}

# Range in mV that covers four sigma of the shift of every segment, and at least the floor
proc kenseg::refdac::range {spread {floor 60.0}} {
    set worst $floor
    foreach entry $spread {
        lassign $entry mean sigma
        set worst [expr {max($worst, abs($mean) + 4.0 * $sigma)}]
    }
    return $worst
}

# Largest step of a binary DAC of bits at three sigma of its mid-scale carry
# The carry switches all lower units off and one unit group on, so its error has the sigma
# of sqrt(2^bits - 1) units.
proc kenseg::refdac::largest_step {step bits unitSigma} {
    expr {$step * (1.0 + 3.0 * $unitSigma * sqrt(2 ** $bits - 1))}
}

# Coarse and fine split for plus and minus range mV
# The fine step is the largest whose worst step stays at maxStep, and the coarse step is the largest
# whose worst step stays below the fine range while the coarse part still spans twice the range.
# Of the splits that work, the one with the fewest units is kept.
proc kenseg::refdac::coarse_fine {range unitSigma {maxStep 2.0}} {
    if {$range <= 0 || $unitSigma < 0} {
        error "refdac: no split for a range of $range mV and a unit sigma of $unitSigma"
    }
    set best {}
    for {set fineBits 2} {$fineBits <= 8} {incr fineBits} {
        set fineStep [expr {$maxStep / (1.0 + 3.0 * $unitSigma * sqrt(2 ** $fineBits - 1))}]
        set fineRange [expr {$fineStep * (2 ** $fineBits - 1)}]
        for {set coarseBits 1} {$coarseBits <= 8} {incr coarseBits} {
            set coarseStep [expr {2.0 * $range / (2 ** $coarseBits - 1)}]
            if {[largest_step $coarseStep $coarseBits $unitSigma] >= $fineRange} {
                continue
            }
            set units [expr {2 ** $fineBits + 2 ** $coarseBits}]
            if {$best eq {} || $units < [dict get $best units]} {
                set best [dict create coarse_bits $coarseBits coarse_step_mv $coarseStep \
                    fine_bits $fineBits fine_step_mv $fineStep fine_range_mv $fineRange units $units]
            }
            break
        }
    }
    if {$best eq {}} {
        error "refdac: no split of up to 8 and 8 bits covers $range mV with steps of at most $maxStep mV"
    }
    return $best
}
