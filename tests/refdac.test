# Reference DAC range model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg refdac.tcl]

proc all_near {values expected tolerance} {
    foreach value $values reference $expected {
        if {$value eq {} || $reference eq {} || abs($value - $reference) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc sample_file {text} {
    set path [file join $::root build tests refdac-[pid].txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# shifts onto the endpoint line
puts "refdac: shifts onto the endpoint line"
test refdac-equal {equal steps and no offsets need no shift} -body {
    all_near [kenseg::refdac::shifts {4 4 4 4} {0 0 0 0} 0.3 3.0] {0 0 0 0} 1e-9
} -result 1
test refdac-first-raised {a raised first step moves both segments of two up by a quarter of its share} -body {
    # swing 9, midpoints 2.5 and 7 reach 1.05 and 2.40 V against 0.975 and 2.325 V
    all_near [kenseg::refdac::shifts {5 4} {0 0} 0.3 3.0] {75 75} 1e-9
} -result 1
test refdac-last-raised {a raised last step of three} -body {
    # swing 13, midpoints 2, 6 and 10.5 against centres 0.75, 1.65 and 2.55 V
    set expected [list [expr {1000 * (0.3 + 2.7 * 2 / 13.0 - 0.75)}] \
        [expr {1000 * (0.3 + 2.7 * 6 / 13.0 - 1.65)}] [expr {1000 * (0.3 + 2.7 * 10.5 / 13.0 - 2.55)}]]
    all_near [kenseg::refdac::shifts {4 4 5} {0 0 0} 0.3 3.0] $expected 1e-9
} -result 1
test refdac-offset {an offset is taken off its own segment only} -body {
    all_near [kenseg::refdac::shifts {4 4} {10 -3} 0.3 3.0] {-10 3} 1e-9
} -result 1
test refdac-mismatched-lists {steps and offsets of different counts fail} -body {
    kenseg::refdac::shifts {4 4} {0} 0.3 3.0
} -returnCodes error -match glob -result {*do not make a converter*}

# range over the segments, the worst picked in both orders
puts "refdac: range and split"
test refdac-range-second-worst {the wider second segment sets the range} -body {
    kenseg::refdac::range {{0 5} {0 10}} 0
} -result 40.0
test refdac-range-first-worst {the wider first segment sets the range} -body {
    kenseg::refdac::range {{0 10} {0 5}} 0
} -result 40.0
test refdac-range-mean {a mean shift adds to four sigma} -body {
    kenseg::refdac::range {{-30 2} {10 2}} 0
} -result 38.0
test refdac-range-floor {a small spread keeps the 60 mV floor} -body {
    kenseg::refdac::range {{0 1} {0 2}}
} -result 60.0
test refdac-covers-past {a shift just past the range is not covered, either sign} -body {
    list [kenseg::refdac::covers 60.0 {10 -59.9 59.9}] [kenseg::refdac::covers 60.0 {10 60.1}] \
        [kenseg::refdac::covers 60.0 {-60.1 0}]
} -result {1 0 0}
test refdac-split-ideal {ideal units split 60 mV into 3 fine and 4 coarse bits} -body {
    # 2 mV fine steps give 14 mV of fine range, and 120 mV over 15 coarse steps is 8 mV
    set split [kenseg::refdac::coarse_fine 60.0 0.0]
    list [dict get $split fine_bits] [dict get $split coarse_bits] \
        [all_near [list [dict get $split fine_step_mv] [dict get $split coarse_step_mv]] {2.0 8.0} 1e-9]
} -result {3 4 1}
test refdac-split-mismatch {with unit mismatch the worst fine step stays at 2 mV and the worst coarse step inside the fine range} -body {
    set sigma 0.02
    set split [kenseg::refdac::coarse_fine 150.0 $sigma]
    set fine [kenseg::refdac::largest_step [dict get $split fine_step_mv] [dict get $split fine_bits] $sigma]
    set coarse [kenseg::refdac::largest_step [dict get $split coarse_step_mv] [dict get $split coarse_bits] $sigma]
    list [expr {$fine <= 2.0 + 1e-9}] [expr {$coarse < [dict get $split fine_range_mv]}] \
        [expr {[dict get $split coarse_step_mv] * (2 ** [dict get $split coarse_bits] - 1) >= 300.0 - 1e-9}]
} -result {1 1 1}
test refdac-largest-step {the mid-scale carry of 4 bits sets the largest step} -body {
    # 0111 to 1000 switches 7 units off and 8 on, so sigma is 0.02 * sqrt(15) = 0.07746 of a step
    # 2.0 * (1 + 3 * 0.07746) = 2.0 * 1.23238 = 2.46476
    format %.5f [kenseg::refdac::largest_step 2.0 4 0.02]
} -result 2.46476
test refdac-split-equal {a coarse step equal to the fine range does not fit under it} -body {
    # 3 coarse bits give 98 / 7 = 14 mV, which equals 3 fine bits of 2 mV in floating point,
    # so 4 coarse bits of 98 / 15 mV are taken and 3 and 3 bits of 16 units are not
    set split [kenseg::refdac::coarse_fine 49.0 0.0]
    list [dict get $split fine_bits] [dict get $split coarse_bits] [dict get $split units] \
        [expr {[kenseg::refdac::largest_step [expr {2.0 * 49.0 / 7}] 3 0.0] == [dict get $split fine_range_mv]}]
} -result {3 4 24 1}
test refdac-split-none {no split within 8 and 8 bits fails} -body {
    kenseg::refdac::coarse_fine 1e6 0.5
} -returnCodes error -match glob -result {*no split*}

# sample files
test refdac-samples-read {comments and header are read} -body {
    set samples [kenseg::refdac::read_samples [sample_file "# made by hand\nseed step_ua offset_mv\n1 4.0 1.5\n2 4.2 -2.0\n"]]
    list [llength $samples] [lindex $samples 1]
} -result {2 {4.2 -2.0}}
test refdac-samples-step-first {a step column first in the header is read} -body {
    kenseg::refdac::read_samples [sample_file "step_ua offset_mv\n4.0 1.5\n4.2 -2.0\n"]
} -result {{4.0 1.5} {4.2 -2.0}}
test refdac-samples-missing {a missing sample file fails} -body {
    kenseg::refdac::read_samples [file join $root build tests no-such-samples.txt]
} -returnCodes error -match glob -result {*missing sample file*}
test refdac-samples-garbled {a garbled value fails} -body {
    kenseg::refdac::read_samples [sample_file "seed step_ua offset_mv\n1 4.0 1.5\n2 x -2.0\n"]
} -returnCodes error -match glob -result {*holds 'x'*}
test refdac-samples-header {a file without the columns fails} -body {
    kenseg::refdac::read_samples [sample_file "seed step offset\n1 4.0 1.5\n2 4.1 -2.0\n"]
} -returnCodes error -match glob -result {*no header*}
test refdac-samples-few {one sample gives no sigma} -body {
    kenseg::refdac::read_samples [sample_file "seed step_ua offset_mv\n1 4.0 1.5\n"]
} -returnCodes error -match glob -result {*too few*}

# spread against a second computation
# Every pair of samples is enumerated for two segments, and the sigma of the closed form of each shift
# is held against the sigma that the drawn converters give.
test refdac-spread-enumerated {drawn sigma of two segments against the enumeration of every pair} -body {
    set samples {}
    for {set k 0} {$k < 12} {incr k} {
        lappend samples [list [expr {4.0 + 0.1 * sin($k)}] [expr {20.0 * cos(1.7 * $k)}]]
    }
    set spread [kenseg::refdac::spread $samples 2 20000 7 0.3 3.0]
    set sums {0 0}
    set squares {0 0}
    set count 0
    foreach first $samples {
        foreach second $samples {
            lassign $first h1 o1
            lassign $second h2 o2
            set s1 [expr {1000 * (2.7 * $h1 / (2 * ($h1 + $h2)) - 0.675) - $o1}]
            set s2 [expr {1000 * (2.7 * ($h1 + $h2 / 2) / ($h1 + $h2) - 2.025) - $o2}]
            lset sums 0 [expr {[lindex $sums 0] + $s1}]
            lset sums 1 [expr {[lindex $sums 1] + $s2}]
            lset squares 0 [expr {[lindex $squares 0] + $s1 * $s1}]
            lset squares 1 [expr {[lindex $squares 1] + $s2 * $s2}]
            incr count
        }
    }
    set held {}
    foreach entry $spread sum $sums square $squares {
        set mean [expr {$sum / $count}]
        set sigma [expr {sqrt($square / $count - $mean * $mean)}]
        lappend held [expr {abs([lindex $entry 1] / $sigma - 1.0) < 0.03 && abs([lindex $entry 0] - $mean) < 0.5}]
    }
    return $held
} -result {1 1}
test refdac-spread-repeats {a fixed seed repeats the spread} -body {
    set samples {{4.0 1.0} {4.1 -3.0} {3.9 2.0}}
    expr {[kenseg::refdac::spread $samples 3 500 11 0.3 3.0] eq [kenseg::refdac::spread $samples 3 500 11 0.3 3.0]}
} -result 1
