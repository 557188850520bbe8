# Converter bench measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches converter.tcl]

# measure::fail ends the process, which would end the whole run, so it raises an error here instead.
# It is redefined after converter.tcl, because that file sources measure.tcl again.
proc measure::fail {message} {
    error $message
}

namespace eval converter_test {
    variable pi [expr {acos(-1.0)}]
}

# True when every value lies within tolerance of its reference, printing the figures otherwise
proc converter_test::near {values expected tolerance} {
    set held [expr {[llength $values] == [llength $expected]}]
    foreach value $values reference $expected {
        if {!$held || abs($value - $reference) > $tolerance} {
            set held 0
        }
    }
    if {!$held} {
        puts "  got $values, expected $expected"
    }
    return $held
}

# Time points from zero
proc converter_test::times {step end} {
    set times {}
    set count [expr {int(round($end / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $step}]
    }
    return $times
}

# offset + amplitude sin(2 pi f t + phase), with an optional third harmonic
proc converter_test::sine {times f amplitude phase {offset 0.0} {third 0.0} {thirdPhase 0.0}} {
    variable pi
    lmap t $times {
        expr {$offset + $amplitude * sin(2.0 * $pi * $f * $t + $phase)
            + $third * sin(6.0 * $pi * $f * $t + $thirdPhase)}
    }
}

# The bench input, 0.3 to 3.0 V
proc converter_test::vin {times f {delay 0.0}} {
    variable pi
    lmap t $times {expr {1.65 + 1.35 * sin(2.0 * $pi * $f * ($t - $delay))}}
}

# Static sweep from 0.3 to 3.0 V in 10 mV steps through a transfer given as a body in x
proc converter_test::sweep {body} {
    set xs {}
    set ys {}
    for {set k 30} {$k <= 300} {incr k} {
        set x [expr {$k / 100.0}]
        lappend xs $x
        lappend ys [expr $body]
    }
    list $xs $ys
}

# Bench record of a 1 mA/V converter with a first-order lag of tau, from rest
# The output is G A / sqrt(1 + (w tau)^2) (sin(w t - phi) + sin(phi) exp(-t / tau)) with
# phi = atan(w tau), the exact response from rest. The start decays as exp(-t / tau).
proc converter_test::lag {f tau settle} {
    variable pi
    set omega [expr {2.0 * $pi * $f}]
    set phi [expr {atan($omega * $tau)}]
    set amplitude [expr {1e-3 * 1.35 / sqrt(1.0 + pow($omega * $tau, 2))}]
    set times [times [expr {1.0 / ($f * 200)}] [expr {$settle + 2.0 / $f}]]
    set iout [lmap t $times {
        expr {$amplitude * (sin($omega * $t - $phi) + sin($phi) * exp(-$t / $tau))}
    }]
    list $times [vin $times $f] $iout
}

# Triangle of a height and half width centred on a time
proc converter_test::bump {times centre height width} {
    lmap t $times {expr {$height * max(0.0, 1.0 - abs($t - $centre) / $width)}}
}

proc converter_test::add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

lassign [converter_test::sweep {1e-3 * ($x - 1.65)}] linearX linearY

# resampling
puts "converter: resampling"
test converter-resample-ramp {a rise and fall on a finer grid} -body {
    converter_test::near [converter::resample {0 1 2 3 4} {0 10 20 10 0} 0.5 4 7] {5 10 15 20 15 10 5} 1e-12
} -result 1
test converter-resample-uneven {uneven time points} -body {
    # 1 lies a third of the way from 0.5 to 2, so 1 + 3/3
    converter_test::near [converter::resample {0 0.5 2 3} {0 1 4 0} 0 3 3] {0 2 4} 1e-12
} -result 1
test converter-resample-past-end {a span just past the record end fails} -body {
    converter::resample {0 1 2 3 4} {0 10 20 10 0} 0 4.01 4
} -returnCodes error -match glob -result {*does not cover*}
test converter-resample-before-start {a span just before the record start fails} -body {
    converter::resample {0 1 2 3 4} {0 10 20 10 0} -0.01 4 4
} -returnCodes error -match glob -result {*does not cover*}
test converter-resample-garbled-span {a garbled span fails} -body {
    converter::resample {0 1 2 3 4} {0 10 20 10 0} 0 4x 4
} -returnCodes error -result {the span holds '4x'}
test converter-resample-repeated-time {a repeated time point fails} -body {
    converter::resample {0 1 1 2} {0 1 2 3} 0 2 4
} -returnCodes error -result {the time points do not rise at point 2}
test converter-resample-falling-time {a falling time point fails} -body {
    converter::resample {0 2 1 3} {0 1 2 3} 0 3 4
} -returnCodes error -result {the time points do not rise at point 2}
test converter-resample-lengths {a missing value fails} -body {
    converter::resample {0 1 2 3} {0 1 2} 0 2 4
} -returnCodes error -result {a record has 4 time points for 3 values}
test converter-resample-empty-value {an empty value fails} -body {
    converter::resample {0 1 2 3} {0 1 {} 3} 0 2 4
} -returnCodes error -result {the record holds ''}
test converter-resample-garbled {a garbled value fails} -body {
    converter::resample {0 1 2 3} {0 1 2.0e-3x 3} 0 2 4
} -returnCodes error -result {the record holds '2.0e-3x'}
test converter-resample-nan {a nan fails} -body {
    converter::resample {0 1 2 3} {0 nan 2 3} 0 2 4
} -returnCodes error -result {the record holds 'nan'}

# harmonics on a record at 250 points a period
# Linear interpolation of a sine at a step h departs from it by at most (w h)^2 / 8, which is
# 7.9e-5 of the fundamental and 7.1e-4 of a third harmonic at this step.
puts "converter: harmonics"
set times [converter_test::times 4e-9 5e-6]
test converter-harmonic-sine {amplitude and phase of a sine on an offset} -body {
    set values [converter_test::sine $times 1e6 2.0 0.7 0.5]
    converter_test::near [converter::harmonic $times $values 1e6 2e-6 2 1] {2.0 0.7} 2e-4
} -result 1
test converter-harmonic-phase {a negative phase over three periods from a part period} -body {
    set values [converter_test::sine $times 1e6 0.3 -2.0]
    converter_test::near [converter::harmonic $times $values 1e6 1.3e-6 3 1] {0.3 -2.0} 1e-4
} -result 1
test converter-harmonic-third {a third harmonic beside its fundamental} -body {
    set values [converter_test::sine $times 1e6 1.0 0.3 0.0 0.05 -1.2]
    list [converter_test::near [converter::harmonic $times $values 1e6 2e-6 2 3] {0.05 -1.2} 5e-5] \
        [converter_test::near [converter::harmonic $times $values 1e6 2e-6 2 1] {1.0 0.3} 2e-4] \
        [converter_test::near [lindex [converter::harmonic $times $values 1e6 2e-6 2 2] 0] 0.0 1e-6]
} -result {1 1 1}
test converter-harmonic-exact-span {a record that ends on the span end} -body {
    set short [converter_test::times 4e-9 4e-6]
    set values [converter_test::sine $short 1e6 2.0 0.7]
    converter_test::near [converter::harmonic $short $values 1e6 2e-6 2 1] {2.0 0.7} 4e-4
} -result 1
test converter-harmonic-one-step-short {a record one step short of the span fails} -body {
    set short [converter_test::times 4e-9 3.996e-6]
    converter::harmonic $short [converter_test::sine $short 1e6 2.0 0.7] 1e6 2e-6 2 1
} -returnCodes error -match glob -result {the record ends at 3.996e-6 s, before the span end 4*e-6 s}
test converter-harmonic-short {a record shorter than two periods fails} -body {
    set short [converter_test::times 4e-9 1.5e-6]
    converter::harmonic $short [converter_test::sine $short 1e6 2.0 0.7] 1e6 0 2 1
} -returnCodes error -match glob -result {the record ends at 1.5e-6 s, before the span end*}
test converter-harmonic-one-period {one period fails} -body {
    converter::harmonic $times [converter_test::sine $times 1e6 2.0 0.7] 1e6 0 1 1
} -returnCodes error -result {the span must be a whole number of at least 2 periods, not '1'}
test converter-harmonic-part-period {two and a half periods fail} -body {
    converter::harmonic $times [converter_test::sine $times 1e6 2.0 0.7] 1e6 0 2.5 1
} -returnCodes error -result {the span must be a whole number of at least 2 periods, not '2.5'}
test converter-harmonic-garbled-periods {a garbled period count fails} -body {
    converter::harmonic $times [converter_test::sine $times 1e6 2.0 0.7] 1e6 0 two 1
} -returnCodes error -result {the span must be a whole number of at least 2 periods, not 'two'}
test converter-harmonic-missing {a missing value fails} -body {
    set values [lrange [converter_test::sine $times 1e6 2.0 0.7] 0 end-1]
    converter::harmonic $times $values 1e6 0 2 1
} -returnCodes error -result {a record has 1251 time points for 1250 values}
test converter-harmonic-garbled {a garbled value fails} -body {
    set values [lreplace [converter_test::sine $times 1e6 2.0 0.7] 600 600 0.5q]
    converter::harmonic $times $values 1e6 0 2 1
} -returnCodes error -result {the record holds '0.5q'}

# static transfer of a list of inputs, either sweep direction
puts "converter: static transfer"
test converter-static-wave {inputs through a rising sweep} -body {
    converter_test::near [converter::static_wave {0 1 2 3} {0 2 3 3} {0.5 1.5 3 0}] {1.0 2.5 3.0 0.0} 1e-12
} -result 1
test converter-static-falling-sweep {inputs through a falling sweep} -body {
    converter_test::near [converter::static_wave {3 2 1 0} {3 3 2 0} {0.5 1.5 3 0}] {1.0 2.5 3.0 0.0} 1e-12
} -result 1
test converter-static-above {an input just above the sweep fails} -body {
    converter::static_wave {0 1 2 3} {0 2 3 3} {1 3.01}
} -returnCodes error -result {input 3.01 lies outside the sweep 0 to 3}
test converter-static-below {an input just below the sweep fails} -body {
    converter::static_wave {0 1 2 3} {0 2 3 3} {-0.01 1}
} -returnCodes error -result {input -0.01 lies outside the sweep 0 to 3}
test converter-static-garbled {a garbled input fails} -body {
    converter::static_wave {0 1 2 3} {0 2 3 3} {1 abc}
} -returnCodes error -result {the inputs holds 'abc'}
test converter-static-not-monotonic {a sweep that turns back fails} -body {
    converter::static_wave {0 1 3 2} {0 2 3 3} {1}
} -returnCodes error -result {the sweep inputs are not monotonic at point 3}

# fundamental against the static transfer, a first-order lag of 10 ns
# w tau is 0.6283 at 10 MHz and 1.2566 at 20 MHz, so (w tau)^2 is 0.3948 and 1.5791, and
# -10 log10(1 + (w tau)^2) is -1.4451 dB at 10 MHz and -4.1147 dB at 20 MHz. Each record settles
# for 200 ns and 150 ns, where the start has decayed to exp(-20) and exp(-15).
puts "converter: fundamental against the static transfer"
test converter-rel-lag-10 {a lag of 10 ns at 10 MHz} -body {
    lassign [converter_test::lag 10e6 10e-9 200e-9] times vin iout
    set ::lag10 [converter::rel_db $times $vin $iout $linearX $linearY 10e6 200e-9 2]
    converter_test::near $::lag10 -1.4451 2e-4
} -result 1
test converter-rel-lag-20 {a lag of 10 ns at 20 MHz} -body {
    lassign [converter_test::lag 20e6 10e-9 150e-9] times vin iout
    set ::lag20 [converter::rel_db $times $vin $iout $linearX $linearY 20e6 150e-9 2]
    converter_test::near $::lag20 -4.1147 2e-4
} -result 1

# The readings -1.4451 and -4.1147 dB place -3 dB at 1.5549 / 2.6697 = 0.5824 of the octave
# from 10 MHz, so 10 * 2^0.5824 = 14.974 MHz. The lag itself is 3 dB down at 1 / (2 pi tau) =
# 15.915 MHz, which the interpolation places 0.94 MHz (5.9%) low.
test converter-f3db-lag {the -3 dB point from the two lag readings} -body {
    lassign [converter::f3db [list 10 $::lag10 20 $::lag20]] value kind
    list [converter_test::near $value 14.974 1e-3] $kind
} -result {1 crossing}

test converter-rel-clipped {half of a clipped static transfer} -body {
    # 20 log10(0.5) = -6.0206 dB
    lassign [converter_test::sweep {1e-3 * min(0.5, max(-0.5, $x - 1.65))}] clipX clipY
    set times [converter_test::times 0.5e-9 400e-9]
    set vin [converter_test::vin $times 10e6]
    set iout [lmap value [converter::static_wave $clipX $clipY $vin] {expr {0.5 * $value}}]
    converter_test::near [converter::rel_db $times $vin $iout $clipX $clipY 10e6 200e-9 2] -6.0206 1e-4
} -result 1
test converter-rel-flat-static {a flat static transfer fails} -body {
    lassign [converter_test::lag 10e6 10e-9 200e-9] times vin iout
    lassign [converter_test::sweep {2e-3}] flatX flatY
    converter::rel_db $times $vin $iout $flatX $flatY 10e6 200e-9 2
} -returnCodes error -result {the static transfer has no fundamental at 10.0 MHz}
test converter-rel-short {a record shorter than the span fails} -body {
    lassign [converter_test::lag 10e6 10e-9 200e-9] times vin iout
    converter::rel_db $times $vin $iout $linearX $linearY 10e6 250e-9 2
} -returnCodes error -match glob -result {the record ends at * s, before the span end *}
test converter-rel-garbled {a garbled output fails} -body {
    lassign [converter_test::lag 10e6 10e-9 200e-9] times vin iout
    converter::rel_db $times $vin [lreplace $iout 500 500 --] $linearX $linearY 10e6 200e-9 2
} -returnCodes error -result {the record holds '--'}

# -3 dB point from readings in any order
puts "converter: -3 dB point"
test converter-f3db-order {falling readings in both orders} -body {
    list [converter::f3db {10 -1.4451 20 -4.1147}] [converter::f3db {20 -4.1147 10 -1.4451}]
} -match glob -result {{14.97* crossing} {14.97* crossing}}
test converter-f3db-rise {a rise past 10 MHz gives 10 MHz as an upper bound} -body {
    list [converter::f3db {10 -3.5 20 -2.9}] [converter::f3db {20 -2.9 10 -3.5}]
} -result {{10 upper_bound} {10 upper_bound}}
test converter-f3db-dip {a dip below -3 dB then a rise} -body {
    # -1 to -3.5 dB places -3 dB at 2 / 2.5 = 0.8 of the octave, so 5 * 2^0.8 = 8.7055 MHz
    set values {}
    foreach readings {{5 -1 10 -3.5 20 -2.9} {20 -2.9 5 -1 10 -3.5} {10 -3.5 20 -2.9 5 -1}} {
        lassign [converter::f3db $readings] value kind
        lappend values [converter_test::near $value 8.7055 1e-4] $kind
    }
    set values
} -result {1 crossing 1 crossing 1 crossing}
test converter-f3db-later-fall {the fall between 10 and 20 MHz} -body {
    # -2.9 to -3.5 dB places -3 dB at 0.1 / 0.6 of the octave, so 10 * 2^(1/6) = 11.2246 MHz
    lassign [converter::f3db {20 -3.5 10 -2.9 5 -1}] value kind
    list [converter_test::near $value 11.2246 1e-4] $kind
} -result {1 crossing}
test converter-f3db-lowest-exact {a lowest reading of exactly -3 dB is an upper bound} -body {
    list [converter::f3db {10 -3 20 -5}] [converter::f3db {10 -3.0}]
} -result {{10 upper_bound} {10 upper_bound}}
test converter-f3db-lowest-past {a lowest reading just below -3 dB is an upper bound} -body {
    converter::f3db {10 -3.01 20 -5}
} -result {10 upper_bound}
test converter-f3db-lowest-inside {a lowest reading just above -3 dB begins a crossing} -body {
    # 0.01 / 2.01 of the octave from 10 MHz is 10.0345 MHz
    lassign [converter::f3db {10 -2.99 20 -5}] value kind
    list [converter_test::near $value 10.0345 1e-4] $kind
} -result {1 crossing}
test converter-f3db-upper-exact {a 20 MHz reading of exactly -3 dB is the crossing} -body {
    lassign [converter::f3db {10 -1 20 -3}] value kind
    list [converter_test::near $value 20 1e-9] $kind
} -result {1 crossing}
test converter-f3db-upper-past {a 20 MHz reading just below -3 dB crosses just below 20 MHz} -body {
    # 2 / 2.01 of the octave from 10 MHz is 19.9311 MHz
    lassign [converter::f3db {10 -1 20 -3.01}] value kind
    list [converter_test::near $value 19.9311 1e-4] $kind
} -result {1 crossing}
test converter-f3db-upper-inside {a 20 MHz reading just above -3 dB is a lower bound} -body {
    list [converter::f3db {10 -1 20 -2.99}] [converter::f3db {20 -2.99 10 -1}]
} -result {{20 lower_bound} {20 lower_bound}}
test converter-f3db-single {one reading above -3 dB is a lower bound} -body {
    converter::f3db {10 -2}
} -result {10 lower_bound}
test converter-f3db-none {no readings fail} -body {
    converter::f3db {}
} -returnCodes error -result {no bandwidth readings}
test converter-f3db-odd {an odd list fails} -body {
    converter::f3db {10 -1 20}
} -returnCodes error -result {bandwidth readings need a value for every frequency: 10 -1 20}
test converter-f3db-repeated {a repeated frequency fails} -body {
    converter::f3db {10 -1 20 -4 10.0 -2}
} -returnCodes error -result {two readings at 10.0 MHz}
test converter-f3db-zero {a zero frequency fails} -body {
    converter::f3db {0 -1 10 -2}
} -returnCodes error -result {a reading at 0 MHz}
test converter-f3db-negative {a negative frequency fails} -body {
    converter::f3db {10 -2 -5 -1}
} -returnCodes error -result {a reading at -5 MHz}
test converter-f3db-garbled {a garbled reading fails} -body {
    converter::f3db {10 -1 20 abc}
} -returnCodes error -result {the bandwidth readings holds 'abc'}
test converter-f3db-nan {a nan reading fails} -body {
    converter::f3db {10 nan}
} -returnCodes error -result {the bandwidth readings holds 'nan'}

# third harmonic of a static cubic y = a x + b x^3 on x = A sin
# sin^3 = (3 sin - sin 3) / 4, so H1 = a A + 3 b A^3 / 4 and H3 = -b A^3 / 4. With a = 1 mA/V,
# b = 20 uA/V^3 and A = 1.35 V: A^3 = 2.4604, H1 = 1.35 m + 36.906 u = 1.386906 mA,
# |H3| = 12.302 uA, and 20 log10(12.302 / 1386.906) = -41.0415 dBc. With b = -20 uA/V^3,
# H1 = 1.313094 mA and 20 log10(12.302 / 1313.094) = -40.5665 dBc.
# The record steps by T/200, so every other point of the Fourier grid falls midway between
# samples, where linear interpolation scales a harmonic by cos(k pi / 200). The sum then reads
# harmonic k low by (1 + cos(k pi / 200)) / 2, which is 0.99994 at k = 1 and 0.99944 at k = 3,
# so both figures read 0.0043 dB low: -41.0458 and -40.5708 dBc.
puts "converter: third harmonic"
set times [converter_test::times 5e-9 3e-6]
test converter-hd3-cubic {a cubic static transfer} -body {
    set iout [lmap v [converter_test::vin $times 1e6] {expr {1e-3 * ($v - 1.65) + 2e-5 * pow($v - 1.65, 3)}}]
    converter_test::near [converter::hd3_dbc $times $iout 1e6 1e-6 2] -41.0458 1e-4
} -result 1
test converter-hd3-cubic-negative {a cubic that compresses} -body {
    set iout [lmap v [converter_test::vin $times 1e6] {expr {1e-3 * ($v - 1.65) - 2e-5 * pow($v - 1.65, 3)}}]
    converter_test::near [converter::hd3_dbc $times $iout 1e6 1e-6 2] -40.5708 1e-4
} -result 1
test converter-hd3-pure {a pure sine has no third harmonic to speak of} -body {
    expr {[converter::hd3_dbc $times [converter_test::sine $times 1e6 1e-3 0.2] 1e6 1e-6 2] < -200}
} -result 1
test converter-hd3-flat {a flat record fails} -body {
    converter::hd3_dbc $times [lrepeat [llength $times] 1e-3] 1e6 1e-6 2
} -returnCodes error -result {the record has no fundamental at 1.0 MHz}
test converter-hd3-short {a record shorter than two periods fails} -body {
    converter::hd3_dbc $times [converter_test::sine $times 1e6 1e-3 0.2] 1e6 1.5e-6 2
} -returnCodes error -match glob -result {the record ends at 3e-6 s, before the span end 3.5*e-6 s}

# departure from the static transfer after a pure delay
# The record holds three periods at 1 MHz in 2 ns steps, and the window is the last two.
puts "converter: dynamic error"
set times [converter_test::times 2e-9 3e-6]
set vin [converter_test::vin $times 1e6]
lassign [converter_test::sweep {1e-3 * ($x - 1.65) + 2e-5 * pow($x - 1.65, 3)}] cubicX cubicY
test converter-dynamic-delay {a pure delay of 3.3 ns leaves no departure} -body {
    set iout [converter::static_wave $cubicX $cubicY [converter_test::vin $times 1e6 3.3e-9]]
    lassign [converter::dynamic_error $times $vin $iout $cubicX $cubicY 1e-6 3e-6 20e-9] worst delay
    # The delayed input falls 0.65 of a step past a sample, where linear interpolation misses the
    # sine peak by 1.35 V (w h)^2 / 8 * 4 * 0.65 * 0.35 = 24.2 uV, or 26.9 nA at the 1.109 mA/V
    # slope there, 1e-5 of the 2.7 mA swing.
    list [expr {$worst < 2.75e-8}] [converter_test::near $delay 3.3e-9 2e-12]
} -result {1 1}
test converter-dynamic-near-end {a delay of 19.9 ns is found in a search to 20 ns} -body {
    set iout [converter::static_wave $cubicX $cubicY [converter_test::vin $times 1e6 19.9e-9]]
    lassign [converter::dynamic_error $times $vin $iout $cubicX $cubicY 1e-6 3e-6 20e-9] worst delay
    # 0.95 of a step past a sample misses by 4 * 0.95 * 0.05 / (4 * 0.65 * 0.35) of 26.9 nA, 5.6 nA
    list [expr {$worst < 6e-9}] [converter_test::near $delay 19.9e-9 2e-12]
} -result {1 1}
test converter-dynamic-past-end {a delay of 20.1 ns fails a search to 20 ns} -body {
    set iout [converter::static_wave $cubicX $cubicY [converter_test::vin $times 1e6 20.1e-9]]
    converter::dynamic_error $times $vin $iout $cubicX $cubicY 1e-6 3e-6 20e-9
} -returnCodes error -result {the best pure delay lies at the end of the search, 20.0 ns}

# Bumps sit where the delayed input peaks (1.254 us high, 1.754 us low) and point away from the
# static output, so that any other delay adds to them. The larger bump is the departure.
test converter-dynamic-bump-second {a larger bump second} -body {
    set iout [converter::static_wave $linearX $linearY [converter_test::vin $times 1e6 4e-9]]
    set iout [converter_test::add $iout [converter_test::bump $times 1.254e-6 5e-6 20e-9]]
    set iout [converter_test::add $iout [converter_test::bump $times 1.754e-6 -8e-6 20e-9]]
    lassign [converter::dynamic_error $times $vin $iout $linearX $linearY 1e-6 3e-6 20e-9] worst delay
    list [converter_test::near $worst 8e-6 1e-10] [converter_test::near $delay 4e-9 5e-11]
} -result {1 1}
test converter-dynamic-bump-first {a larger bump first} -body {
    set iout [converter::static_wave $linearX $linearY [converter_test::vin $times 1e6 4e-9]]
    set iout [converter_test::add $iout [converter_test::bump $times 1.254e-6 8e-6 20e-9]]
    set iout [converter_test::add $iout [converter_test::bump $times 1.754e-6 -5e-6 20e-9]]
    lassign [converter::dynamic_error $times $vin $iout $linearX $linearY 1e-6 3e-6 20e-9] worst delay
    list [converter_test::near $worst 8e-6 1e-10] [converter_test::near $delay 4e-9 5e-11]
} -result {1 1}

test converter-dynamic-before-record {an input time before the record takes the first input} -body {
    # a step from 1 to 2 V between 100 and 200 ns, delayed by 10 ns, judged from the first sample
    set steps [converter_test::times 1e-9 400e-9]
    set input [lmap t $steps {expr {1.0 + min(1.0, max(0.0, ($t - 100e-9) / 100e-9))}}]
    set output [lmap t $steps {expr {1e-3 * (1.0 + min(1.0, max(0.0, ($t - 110e-9) / 100e-9)) - 1.65)}}]
    lassign [converter::dynamic_error $steps $input $output $linearX $linearY 0 400e-9 40e-9] worst delay
    list [expr {$worst < 1e-12}] [converter_test::near $delay 10e-9 1e-12]
} -result {1 1}
test converter-dynamic-outside-sweep {an input outside the static sweep fails} -body {
    set high [lmap v $vin {expr {$v + 0.1}}]
    converter::dynamic_error $times $high $vin $linearX $linearY 1e-6 3e-6 20e-9
} -returnCodes error -match glob -result {input * lies outside the sweep 0.3 to 3.0}
test converter-dynamic-window {a window past the record end fails} -body {
    converter::dynamic_error $times $vin $vin $linearX $linearY 1e-6 3.1e-6 20e-9
} -returnCodes error -result {the record from 0.0 to 3e-6 does not cover 1e-6 to 3.1e-6}
test converter-dynamic-few-points {a window of two samples fails} -body {
    converter::dynamic_error $times $vin $vin $linearX $linearY 1e-6 1.003e-6 20e-9
} -returnCodes error -result {fewer than 3 points between 1e-6 and 1.003e-6}
test converter-dynamic-missing {a missing output value fails} -body {
    converter::dynamic_error $times $vin [lrange $vin 1 end] $linearX $linearY 1e-6 3e-6 20e-9
} -returnCodes error -result {a record has 1501 time points for 1500 values}
test converter-dynamic-garbled {a garbled output value fails} -body {
    converter::dynamic_error $times $vin [lreplace $vin 700 700 1..2] $linearX $linearY 1e-6 3e-6 20e-9
} -returnCodes error -result {the record holds '1..2'}

# deviation from the endpoint line
# The line through 1.6 and 7 mA at 0.3 and 3.0 V is the transfer itself, swing 5.4 mA, so a
# 0.05 mA bump is 0.9259% of it.
puts "converter: endpoint error"
proc converter_test::transfer {body} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 33} {incr k} {
        set x [expr {$k / 10.0}]
        lappend xs $x
        lappend ys [expr $body]
    }
    list $xs $ys
}
test converter-endpoint-bump-high {a larger bump above the line} -body {
    lassign [converter_test::transfer {1e-3 * (2.0 * $x + 1.0 + ($k == 15 ? 0.05 : 0) - ($k == 20 ? 0.03 : 0) + ($k == 32 ? 1.0 : 0))}] xs ys
    converter_test::near [converter::endpoint_error $xs $ys 0.3 3.0] {0.925926 5.4e-3} 1e-6
} -result 1
test converter-endpoint-bump-low {a larger bump below the line} -body {
    lassign [converter_test::transfer {1e-3 * (2.0 * $x + 1.0 + ($k == 15 ? 0.03 : 0) - ($k == 20 ? 0.05 : 0) - ($k == 1 ? 1.0 : 0))}] xs ys
    converter_test::near [converter::endpoint_error $xs $ys 0.3 3.0] {0.925926 5.4e-3} 1e-6
} -result 1
test converter-endpoint-falling {a falling transfer} -body {
    lassign [converter_test::transfer {1e-3 * (5.0 - 2.0 * $x + ($k == 15 ? 0.05 : 0))}] xs ys
    converter_test::near [converter::endpoint_error [lreverse $xs] [lreverse $ys] 0.3 3.0] {0.925926 -5.4e-3} 1e-6
} -result 1
test converter-endpoint-square {a square law} -body {
    # x^2 departs most from its chord over 0.3 to 1.5 V at 0.9 V, by (1.2 / 2)^2 = 0.36 of a swing of 2.16
    lassign [converter_test::transfer {pow($k / 20.0, 2)}] xs ys
    set xs [lmap x $xs {expr {$x / 2.0}}]
    converter_test::near [converter::endpoint_error $xs $ys 0.3 1.5] [list [expr {100.0 * 0.36 / 2.16}] 2.16] 1e-9
} -result 1
test converter-endpoint-flat {a flat transfer fails} -body {
    lassign [converter_test::transfer {2e-3}] xs ys
    converter::endpoint_error $xs $ys 0.3 3.0
} -returnCodes error -result {the transfer does not swing between 0.3 and 3.0}
test converter-endpoint-outside {an endpoint past the sweep fails} -body {
    lassign [converter_test::transfer {1e-3 * $x}] xs ys
    converter::endpoint_error $xs $ys 0.3 3.4
} -returnCodes error -result {point 3.4 lies outside the sweep 0.0 to 3.3}
test converter-endpoint-garbled {a garbled point fails} -body {
    lassign [converter_test::transfer {1e-3 * $x}] xs ys
    converter::endpoint_error $xs [lreplace $ys 10 10 1e-3e] 0.3 3.0
} -returnCodes error -result {the sweep outputs holds '1e-3e'}
test converter-endpoint-missing {a missing point fails} -body {
    lassign [converter_test::transfer {1e-3 * $x}] xs ys
    converter::endpoint_error $xs [lrange $ys 1 end] 0.3 3.0
} -returnCodes error -result {a sweep has 34 inputs for 33 outputs}
