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
    benchrun::run mod_tran module_ideal $overrides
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
