# Target functions and inverses against hand figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg targets.tcl]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# shapes on the 3.3 V supply
test targets-linear-ends {linear target spans the swing} -body {
    list [close_to [kenseg::target::current linear 0.3 0.3 3.0 3.3 32e-6] -16e-6 1e-12] \
        [close_to [kenseg::target::current linear 1.65 0.3 3.0 3.3 32e-6] 0.0 1e-12] \
        [close_to [kenseg::target::current linear 3.0 0.3 3.0 3.3 32e-6] 16e-6 1e-12]
} -result {1 1 1}
test targets-arctan-shape {arctan rescaled from the 5 V rail} -body {
    list [close_to [kenseg::target::shape arctan 1.65 3.3] 0.0] \
        [close_to [kenseg::target::shape arctan 3.3 3.3] 1.0014831]
} -result {1 1}
test targets-exponential-shape {exponential rescaled from the 5 V rail} -body {
    list [close_to [kenseg::target::shape exponential 3.3 3.3] 1.0] \
        [close_to [kenseg::target::shape exponential 0.0 3.3] 0.4998330]
} -result {1 1}
test targets-arctan-current {arctan current at 1.0 V} -body {
    close_to [kenseg::target::current arctan 1.0 0.3 3.0 3.3 1.0] -0.3041713
} -result 1
test targets-exponential-current {exponential current at 1.0 V} -body {
    close_to [kenseg::target::current exponential 1.0 0.3 3.0 3.3 1.0] -0.2924845
} -result 1

# inverses
test targets-inverse-round-trip {every inverse returns its input} -body {
    set worst 0.0
    foreach function {linear arctan exponential} {
        foreach vin {0.3 0.8 1.65 2.4 3.0} {
            set back [kenseg::target::input $function \
                [kenseg::target::current $function $vin 0.3 3.0 3.3 32e-6] 0.3 3.0 3.3 32e-6]
            set worst [expr {max($worst, abs($back - $vin))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1
test targets-inverse-exponential-domain {exponential inverse refuses a non-positive value} -body {
    kenseg::target::inverse exponential 0.0 3.3
} -returnCodes error -match glob -result {*positive*}
test targets-unknown {unknown function named in the message} -body {
    kenseg::target::shape sine 1.0 3.3
} -returnCodes error -result {unknown function 'sine', expected one of: linear, arctan, exponential}

# breakpoints at equal output steps
test targets-linear-breakpoints {eight equal linear segments} -body {
    set points [kenseg::target::breakpoints linear 0.3 3.0 3.3 8]
    set worst 0.0
    for {set k 0} {$k <= 8} {incr k} {
        set worst [expr {max($worst, abs([lindex $points $k] - (0.3 + 0.3375 * $k)))}]
    }
    list [llength $points] [expr {$worst < 1e-9}]
} -result {9 1}
test targets-arctan-breakpoint {first inner arctan breakpoint of twelve} -body {
    close_to [lindex [kenseg::target::breakpoints arctan 0.3 3.0 3.3 12] 1] 0.6546819
} -result 1
test targets-exponential-breakpoint {first inner exponential breakpoint of twelve} -body {
    close_to [lindex [kenseg::target::breakpoints exponential 0.3 3.0 3.3 12] 1] 0.5935855
} -result 1
test targets-inherent-linear {a linear target has no inherent error} -body {
    expr {[kenseg::target::inherent_error linear [kenseg::target::breakpoints linear 0.3 3.0 3.3 8] 0.3 3.0 3.3] < 1e-12}
} -result 1
test targets-line {the line clips outside its vertices and interpolates between them} -body {
    set points {0.5 1.0 2.0}
    list [kenseg::target::line $points 0.2] [kenseg::target::line $points 0.75] \
        [kenseg::target::line $points 1.5] [kenseg::target::line $points 2.5]
} -result {-0.5 -0.25 0.25 0.5}
test targets-inherent-chord {a chord across a convex target errs by its sagitta} -body {
    # the exponential chord from 0.3 to 3.0 with one segment, error found by hand at the tangent point
    set points [kenseg::target::breakpoints exponential 0.3 3.0 3.3 1]
    set low [kenseg::target::shape exponential 0.3 3.3]
    set high [kenseg::target::shape exponential 3.0 3.3]
    set slope [expr {($high - $low) / 2.7}]
    set tangent [expr {3.3 / 5.0 * (5.0 + 7.21 * log($slope * 7.21 * 3.3 / 5.0))}]
    set sagitta [expr {($low + $slope * ($tangent - 0.3) - [kenseg::target::shape exponential $tangent 3.3]) / ($high - $low)}]
    expr {abs([kenseg::target::inherent_error exponential $points 0.3 3.0 3.3] - $sagitta) < 2e-5}
} -result 1
puts "targets: fitting the twelve arctan breakpoints"
test targets-fitted-arctan {fitted breakpoints keep their order and beat the equal-step chords} -body {
    set chords [kenseg::target::breakpoints arctan 0.3 3.0 3.3 12]
    set fitted [kenseg::target::fitted arctan 0.3 3.0 3.3 12]
    list [expr {$fitted eq [lsort -real $fitted]}] \
        [expr {[kenseg::target::inherent_error arctan $fitted 0.3 3.0 3.3 input] < [kenseg::target::inherent_error arctan $chords 0.3 3.0 3.3 input]}]
} -result {1 1}

# tie rule of the golden-section search
# Over a stretch of positions of the last vertex, the local error is held by the sample at its
# neighbour, where the line sits at level 0 whatever the last vertex does. The two probes tie there,
# a tie keeps the upper bracket, and the vertex settles at the top of the stretch. This case pins that rule.
puts "targets: fitting two arctan segments on the output error"
test targets-fitted-tie {a vertex on a flat local error settles at its upper end} -body {
    lassign [kenseg::target::fitted arctan 0.3 3.0 3.3 2 output] first middle last
    set held [expr {abs([kenseg::target::current arctan $middle 0.3 3.0 3.3 1.0])}]
    set errors {}
    foreach shift {0.0 -1e-3 1e-3} {
        set points [list $first $middle [expr {$last + $shift}]]
        lappend errors [kenseg::target::deviation arctan $points $middle 3.0 0.3 3.0 3.3 output]
    }
    lassign $errors here below above
    list [expr {$here == $held}] [expr {$below == $here}] [expr {$above > $here}]
} -result {1 1 1}
