# Bench measurement helpers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# measure::fail ends the process, which would end the whole run, so it raises an error here instead.
proc measure::fail {message} {
    error $message
}

proc near_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > $tolerance} {
            return 0
        }
    }
    return 1
}

# report the figures of a miss
proc all_near {values expected tolerance} {
    set held [near_list $values $expected $tolerance]
    if {!$held} {
        puts "  got $values, expected $expected"
    }
    return $held
}

# crossings
puts "measure: crossings and slices"
test measure-crossing-first {first of three crossings} -body {
    # crosses 1 at 0.5, 1.5 and 2.5
    measure::crossing {0 1 2 3} {0 2 0 2} 1.0
} -result 0.5
test measure-crossing-sample {level on a sample} -body {
    # meets 2 at the third sample
    measure::crossing {0 1 2 3} {0 1 2 3} 2.0
} -result 2.0
# The first pair is tiny and of one sign, and its product underflows to zero. A sign test that
# took a zero product for a crossing would stop there instead of at the true crossing.
test measure-crossing-underflow {a same-sign pair whose product underflows is no crossing} -body {
    # halfway between 1 and -1
    measure::crossing {0 1 2 3} {1e-200 2e-200 1.0 -1.0} 0.0
} -result 2.5
test measure-crossing-none {a sweep that never reaches the level fails} -body {
    measure::crossing {0 1 2} {0 1 2} 5.0
} -returnCodes error -result {the sweep never crosses 5.0}

# slices keep both end samples
test measure-slice-ends {samples on both limits are kept} -body {
    measure::slice {0 1 2 3 4 5 6} {0 10 20 30 40 50 60} 1 5
} -result {{1 2 3 4 5} {10 20 30 40 50}}
test measure-slice-short {fewer than three samples fail} -body {
    measure::slice {0 1 2 3} {0 1 2 3} 1.5 2.5
} -returnCodes error -result {fewer than 3 points between 1.5 and 2.5}

# worst deviation, above and below the model
puts "measure: deviation and clipped-line fits"
test measure-deviation-above {worst point above the model} -body {
    # model -0.5 0 0.5, misses 0.1 0.3 0
    all_near [measure::deviation {-1 0 1} {-0.4 0.3 0.5} 1.0 0.0 -0.5 0.5] 0.3 1e-12
} -result 1
test measure-deviation-below {worst point below the model} -body {
    # model -0.5 0 0.5, misses 0.2 0.1 0
    all_near [measure::deviation {-1 0 1} {-0.7 0.1 0.5} 1.0 0.0 -0.5 0.5] 0.2 1e-12
} -result 1

# clipped-line fits
# Levels of 0 and 2 put the centre a full volt below the mid-level crossing, so a wrong start
# gain moves the start centre further than the search can reach.
test measure-clip-exact {an exact clipped line fits with no error} -body {
    # clamp(x, 0, 2) is gain 1, centre 0
    set xs {}
    set ys {}
    for {set step -10} {$step <= 30} {incr step} {
        set x [expr {$step / 10.0}]
        lappend xs $x
        lappend ys [expr {min(2.0, max(0.0, $x))}]
    }
    all_near [measure::clip_fit $xs $ys 0.0 2.0] {0.0 1.0 0.0} 1e-12
} -result 1
test measure-clip-bump {a narrow bump leaves half its height} -body {
    # bump 0.1 at x = 0.2 on gain 2 gives 0.05, centre -0.025
    set xs {}
    set ys {}
    for {set step -10} {$step <= 10} {incr step} {
        set x [expr {$step / 10.0}]
        lappend xs $x
        lappend ys [expr {min(1.0, max(-1.0, 2.0 * $x)) + ($step == 2 ? 0.1 : 0.0)}]
    }
    all_near [measure::clip_fit $xs $ys -1.0 1.0] {0.05 2.0 -0.025} 1e-5
} -result 1

# band edges, nearer side each way
puts "measure: band edges"
test measure-band-lower-nearer {lower edge nearer} -body {
    # enters the band at 1.5, leaves it at 5.25
    all_near [measure::band_edges {0 1 2 3 4 5 6} {4 2 0 0 0 0 4} 3.0 1.0] {1.5 2.25} 1e-12
} -result 1
test measure-band-upper-nearer {upper edge nearer} -body {
    # enters the band at 0.75, leaves it at 4.5
    all_near [measure::band_edges {0 1 2 3 4 5 6} {4 0 0 0 0 2 4} 3.0 1.0] {2.25 1.5} 1e-12
} -result 1
test measure-band-nearest {the edges nearest the centre are kept on each side} -body {
    # entries at 0.75 and 2.75, exits at 6.25 and 8.25
    all_near [measure::band_edges {0 1 2 3 4 5 6 7 8 9} {4 0 4 0 0 0 0 4 0 4} 4.0 1.0] {1.25 2.25} 1e-12
} -result 1
test measure-band-inside {a sweep inside the band gives the distances to its ends} -body {
    all_near [measure::band_edges {0 1 2 3 4} {1 1 1 1 1} 1.5 1.0] {1.5 2.5} 1e-12
} -result 1

# band edges between samples
test measure-band-coarse-centre {a band narrower than the sample step} -body {
    # 4(x - 1) stays within 2 +- 1 from 1.25 to 1.75
    near_list [measure::band_edges {0 1 2 3} {0 0 4 4} 1.5 1.0] {0.25 0.25} 1e-12
} -result 1
test measure-band-repeated-sample {a repeated sample outside the band below the centre} -body {
    # enters the band at 1 + 0.8/1.8
    near_list [measure::band_edges {0 1 1 2 3 4} {3 1.8 1.8 0 0 0} 3.0 1.0] [list [expr {2.0 - 0.8 / 1.8}] 1.0] 1e-12
} -result 1
test measure-band-step-at-centre {a step on a repeated sample at the centre} -body {
    # leaves the band at the centre itself
    near_list [measure::band_edges {0 1 1 2} {0 0 5 5} 1.0 1.0] {1.0 0.0} 1e-12
} -result 1

# glitch search over pure delays
puts "measure: glitch delay search"
proc lagged_ramp {lag} {
    set times {}
    set vin {}
    set iout {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {double($k)}]
        lappend vin [expr {min(10.0, max(0.0, ($k - 10) / 5.0))}]
        lappend iout [expr {min(10.0, max(0.0, ($k - 10 - $lag) / 5.0))}]
    }
    list $times $vin $iout
}
set staticX {}
for {set k 0} {$k <= 10} {incr k} {
    lappend staticX [expr {double($k)}]
}
test measure-glitch-delay-found {a pure lag of 20 is removed and leaves no charge} -body {
    lassign [lagged_ramp 20] times vin iout
    lassign [measure::glitch $times $vin $iout $staticX $staticX 0 100 40] charge delay
    list [expr {$charge < 1e-6}] [expr {abs($delay - 20) < 1e-3}]
} -result {1 1}
test measure-glitch-delay-between {a lag of 20.3 is found between the grid delays of 20 and 21} -body {
    # a delay error of e leaves a charge of 10 e, so the grid gives 3.0 at 20 and 7.0 at 21
    lassign [lagged_ramp 20.3] times vin iout
    lassign [measure::glitch $times $vin $iout $staticX $staticX 0 100 40] charge delay
    list [expr {$charge < 0.01}] [expr {abs($delay - 20.3) < 1e-3}]
} -result {1 1}
test measure-glitch-delay-past-search {a lag past the end of the search fails} -body {
    lassign [lagged_ramp 20] times vin iout
    measure::glitch $times $vin $iout $staticX $staticX 0 100 10
} -returnCodes error -match glob -result {*end of the search*}

# departure from a descending static sweep
puts "measure: departure from the static transfer"
test measure-departure-below {an input below the lowest static point takes the static output there} -body {
    # inputs of -1 and -2 clamp to 0, the lowest static point, whose output of 0 the output holds
    measure::departure {0 1 2 3 4} {2 1 0 -1 -2} {4 2 0 0 0} {4 3 2 1 0} {8 6 4 2 0} 0 4 0
} -result 0.0
