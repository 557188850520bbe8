# mod_tran delay on the ideal module with a known lag

source [file join [file dirname [info script]] benchrun.tcl]

# Hand calculation: a ramp of slope s from -0.5 to +0.5 V through a first-order lag tau,
# started from rest. During the ramp the lagged value is -0.5 + s*(t - tau*(1 - exp(-t/tau))),
# and after the ramp ends at T it settles exponentially toward +0.5 V.
proc lag_delay {tau} {
    set slope 84.8e6
    set ramp [expr {1.0 / $slope}]
    set input [expr {0.5 / $slope}]
    set settled [expr {-0.5 + $slope * ($ramp - $tau * (1 - exp(-$ramp / $tau)))}]
    if {$settled >= 0} {
        set output $input
        for {set k 0} {$k < 200} {incr k} {
            set output [expr {$input + $tau * (1 - exp(-$output / $tau))}]
        }
    } else {
        set output [expr {$ramp + $tau * log((0.5 - $settled) / 0.5)}]
    }
    expr {($output - $input) * 1e9}
}
proc tran {overrides} {
    benchrun::run mod_tran module_ideal $overrides mod_tran.tcl
}

test mod_tran-hand {rise lag against the hand calculation} -body {
    set figures [tran {fx_rise 3n}]
    list [benchrun::near [dict get $figures delay_rise_ns] [lag_delay 3e-9] 0.1] \
        [benchrun::near [dict get $figures delay_ns] [lag_delay 3e-9] 0.1]
} -result {1 1}
test mod_tran-fall-worst {slower fall is picked} -body {
    set figures [tran {fx_rise 2n fx_fall 5n}]
    list [benchrun::near [dict get $figures delay_ns] [lag_delay 5e-9] 0.1] \
        [benchrun::near [dict get $figures delay_rise_ns] [lag_delay 2e-9] 0.1]
} -result {1 1}
test mod_tran-rise-worst {slower rise is picked} -body {
    set figures [tran {fx_rise 5n fx_fall 2n}]
    list [benchrun::near [dict get $figures delay_ns] [lag_delay 5e-9] 0.1] \
        [benchrun::near [dict get $figures delay_fall_ns] [lag_delay 2e-9] 0.1]
} -result {1 1}
test mod_tran-again-worst {slower second rise is picked} -body {
    set figures [tran {fx_rise 2n fx_rise2 5n fx_switch 60n}]
    list [benchrun::near [dict get $figures delay_ns] [lag_delay 5e-9] 0.1] \
        [benchrun::near [dict get $figures delay_rise_ns] [lag_delay 2e-9] 0.1] \
        [benchrun::near [dict get $figures delay_again_ns] [lag_delay 5e-9] 0.1]
} -result {1 1 1}
test mod_tran-past {delay just past 8 ns} -body {
    set delay [dict get [tran {fx_rise 11.5n}] delay_ns]
    list [expr {$delay > 8.0}] [benchrun::near $delay [lag_delay 11.5e-9] 0.15]
} -result {1 1}
test mod_tran-dead {a module with no output fails} -body {
    tran {fx_gm 0}
} -returnCodes error -match glob -result *

# The glitch cases lag the input by 0.2 ns, so the sense of the input is read well above the solver noise.
# Hand calculation: a triangle of height h and half-width a volts, crossed at slope s, lasts 2a/s
# and carries h*a/s. At 8.48 V/us and a = 20 mV that is 2.358 fC per uA of height.
proc triangle_fc {height} {
    expr {$height * 0.02 / 8.48e6 * 1e15}
}

test mod_tran-glitch-hand {rising glitch against the hand calculation of a triangle} -body {
    set figures [tran {fx_rise 0.2n fx_fall 0.2n fx_glitch_rise 1u}]
    list [benchrun::near [dict get $figures glitch_rise_fc] [triangle_fc 1e-6] 0.05] \
        [expr {[dict get $figures glitch_fall_fc] < 0.05}] \
        [benchrun::near [dict get $figures glitch_fc] [triangle_fc 1e-6] 0.05]
} -result {1 1 1}
test mod_tran-glitch-pure-delay {a pure delay leaves no glitch and is found} -body {
    set figures [tran {fx_rise 3n fx_fall 3n}]
    list [expr {[dict get $figures glitch_fc] < 0.05}] \
        [benchrun::near [dict get $figures glitch_rise_delay_ns] 3.0 0.1] \
        [benchrun::near [dict get $figures glitch_fall_delay_ns] 3.0 0.1]
} -result {1 1 1}
test mod_tran-glitch-rise-worst {larger rising glitch is picked} -body {
    set figures [tran {fx_rise 0.2n fx_fall 0.2n fx_glitch_rise 1u fx_glitch_fall 0.5u}]
    list [benchrun::near [dict get $figures glitch_fc] [triangle_fc 1e-6] 0.05] \
        [benchrun::near [dict get $figures glitch_fall_fc] [triangle_fc 0.5e-6] 0.05]
} -result {1 1}
test mod_tran-glitch-fall-worst {larger falling glitch is picked} -body {
    set figures [tran {fx_rise 0.2n fx_fall 0.2n fx_glitch_rise 0.5u fx_glitch_fall 1u}]
    list [benchrun::near [dict get $figures glitch_fc] [triangle_fc 1e-6] 0.05] \
        [benchrun::near [dict get $figures glitch_rise_fc] [triangle_fc 0.5e-6] 0.05]
} -result {1 1}
test mod_tran-glitch-past {glitch just past 3 fC} -body {
    set charge [dict get [tran {fx_rise 0.2n fx_fall 0.2n fx_glitch_rise 1.3u}] glitch_fc]
    list [expr {$charge > 3.0}] [benchrun::near $charge [triangle_fc 1.3e-6] 0.05]
} -result {1 1}

# missing and garbled waveforms
proc glitch_post_on {files} {
    set folder [file join $benchrun::root build tests glitch]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    benchrun::exec_log $folder tclsh [file join $benchrun::root benches mod_tran.tcl] .
}
set glitch_setup "vref 2.45\ntfall 2e-9\ntrise 5e-9\ntend 8e-9\nramp 1e-9\n"
set glitch_static " v-sweep isink\n1.95 -2e-6\n2.45 0\n2.95 2e-6\n"
proc slow_table {values} {
    set text " time vin isink\n"
    set k 0
    foreach value $values {
        append text "[expr {$k * 1e-9}] 2.45 $value\n"
        incr k
    }
    return $text
}
test mod_tran-glitch-missing {a missing waveform fails} -body {
    glitch_post_on [list mod_tran_setup.txt $glitch_setup mod_tran_static $glitch_static]
} -returnCodes error -match glob -result {*missing table*mod_tran_slow*}
test mod_tran-glitch-garbled {a garbled waveform fails} -body {
    glitch_post_on [list mod_tran_setup.txt $glitch_setup mod_tran_static $glitch_static \
        mod_tran_slow [slow_table {0 0 0 0 x 0 0 0 0}]]
} -returnCodes error -match glob -result {*holds 'x'*}
test mod_tran-glitch-uneven {a waveform off its uniform grid fails} -body {
    set text " time vin isink\n0 2.45 0\n1e-9 2.45 0\n2e-9 2.45 0\n3.5e-9 2.45 0\n4e-9 2.45 0\n5e-9 2.45 0\n6e-9 2.45 0\n7e-9 2.45 0\n8e-9 2.45 0\n"
    glitch_post_on [list mod_tran_setup.txt $glitch_setup mod_tran_static $glitch_static mod_tran_slow $text]
} -returnCodes error -match glob -result {*not uniform*}
