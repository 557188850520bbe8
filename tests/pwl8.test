# pwl8 benches on the ideal converter and on hand-made tables

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchrun.tcl]
source [file join $root benches pwl8.tcl]

# measure::fail ends the process, which would end the whole run, so it raises an error here instead.
proc measure::fail {message} {
    error $message
}

# Run one bench command on the ideal converter with fixture parameters, the way signoff runs it
proc pwl8_run {bench overrides {process tt} {temp 27}} {
    global root
    set folder [file join $root build tests pwl8-[pid]-[incr ::pwl8_count]]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* pwl8 bench test\n.temp $temp\n.param vdd=3.3\n.include [file join $root designs pwl8 pwl8.bench.spice]"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    set source [open [file join $root tests cases pwl8_ideal.spice]]
    puts $handle [read $source]
    close $source
    foreach {name value} $overrides {
        puts $handle ".param $name=$value"
    }
    close $handle
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp]
    set status [catch {exec tclsh [file join $root benches pwl8.tcl] $bench 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "pwl8 $bench failed: [string range $output end-300 end]"
    }
    file delete -force $folder
    return [list [benchrun::figures $output] $output]
}

# Hand figures of a first-order lag of corner fc, read at f, and the log-f interpolation between two readings
proc lag_db {f fc} {
    expr {-10.0 * log10(1.0 + (double($f) / $fc) ** 2)}
}
proc log_crossing {f0 r0 f1 r1} {
    expr {$f0 * (double($f1) / $f0) ** ((-3.0 - $r0) / ($r1 - $r0))}
}

# bandwidth of a first-order lag
# With the corner at 14 MHz the readings are -1.790 dB at 10 MHz and -4.830 dB at 20 MHz, and the
# interpolation in log f crosses -3 dB at 13.17 MHz, 5.9% under the true corner.
puts "pwl8: bandwidth of the ideal converter"
set corner 14e6
set tau [expr {1.0 / (2.0 * acos(-1) * $corner)}]
test pwl8-bw-lag {a lag with its corner at 14 MHz, read at 10 and 20 MHz} -body {
    lassign [pwl8_run bw [list fx_tau $tau]] figures
    list [benchrun::near [dict get $figures rel_db_10mhz] [lag_db 10 14] 0.02] \
        [benchrun::near [dict get $figures rel_db_20mhz] [lag_db 20 14] 0.02] \
        [benchrun::near [dict get $figures f3db_mhz] [log_crossing 10 [lag_db 10 14] 20 [lag_db 20 14]] 0.05] \
        [dict exists $figures rel_db_5mhz]
} -result {1 1 1 0}
test pwl8-bw-slow {a lag with its corner at 7 MHz is read at 5 MHz after 10 MHz} -body {
    set slow [expr {1.0 / (2.0 * acos(-1) * 7e6)}]
    lassign [pwl8_run bw [list fx_tau $slow]] figures
    list [benchrun::near [dict get $figures rel_db_5mhz] [lag_db 5 7] 0.02] \
        [benchrun::near [dict get $figures f3db_mhz] [log_crossing 5 [lag_db 5 7] 10 [lag_db 10 7]] 0.05] \
        [dict exists $figures rel_db_20mhz]
} -result {1 1 0}
test pwl8-bw-bound {a fast converter gives 20 MHz as a lower bound and says so} -body {
    lassign [pwl8_run bw {fx_tau 1p}] figures output
    list [dict get $figures f3db_mhz] [string match "*lower bound*" $output] [expr {abs([dict get $figures rel_db_20mhz]) < 0.02}]
} -result {20 1 1}

# The second simulation: the same RC low-pass through an ac analysis, whose -3 dB point is found by
# ngspice's own measure. The bench's interpolation must read within 10% of it, which a factor of 2 or
# a swapped edge would break.
test pwl8-bw-rc {a real RC low-pass through the bench against its ac analysis} -body {
    set resistance [expr {1.0 / (2.0 * acos(-1) * $corner * 1e-12)}]
    lassign [pwl8_run bw [list fx_rc $resistance]] figures
    set folder [file join $root build tests pwl8-ac-[pid]]
    file mkdir $folder
    set handle [open [file join $folder ac.sp] w]
    puts $handle "* RC low-pass\nV1 in 0 dc 0 ac 1\nR1 in out $resistance\nC1 out 0 1p\n.control\nac dec 200 1e6 1e8\nmeas ac f3 when vdb(out)=-3.0103\nprint f3\n.endc\n.end"
    close $handle
    set log [benchrun::exec_log $folder ngspice -b ac.sp]
    file delete -force $folder
    regexp {f3\s*=\s*(\S+)} $log -> f3
    set held [expr {abs([dict get $figures f3db_mhz] / ($f3 / 1e6) - 1.0) < 0.10}]
    list $held [expr {abs($f3 / $corner - 1.0) < 0.01}]
} -result {1 1}

# harmonic and dynamic error
# y = g x + c x^3 on x = 1.35 sin: with g = 10 uA/V and c = 0.2 uA/V^3 the fundamental is
# g A + 3 c A^3 / 4 = 13.869 uA and the third harmonic c A^3 / 4 = 0.1230 uA, -41.04 dBc.
puts "pwl8: harmonic and dynamic error of the ideal converter"
test pwl8-hd3-cubic {the third harmonic of a static cubic} -body {
    lassign [pwl8_run hd3 {fx_cube 0.2u}] figures
    set amplitude 1.35
    set third [expr {0.2e-6 * $amplitude ** 3 / 4.0}]
    set first [expr {10e-6 * $amplitude + 3.0 * $third}]
    list [benchrun::near [dict get $figures hd3_dbc] [expr {20.0 * log10($third / $first)}] 0.05] \
        [expr {[dict get $figures dynamic_error_pct] < 0.05}]
} -result {1 1}
test pwl8-hd3-delay {a pure delay of 20 ns leaves no dynamic error and is found} -body {
    lassign [pwl8_run hd3 {fx_delay 20n}] figures
    list [expr {[dict get $figures dynamic_error_pct] < 0.05}] [benchrun::near [dict get $figures dynamic_delay_ns] 20.0 0.2]
} -result {1 1}
test pwl8-hd3-lag {a 10 ns lag at 1 MHz leaves the error of a slope times its lag} -body {
    # The lag of a sine through a first-order lag is tau, so after the best pure delay the largest
    # error is about the amplitude loss: 1 - 1/sqrt(1 + (w tau)^2) of 13.5 uA, 0.0267 uA, 0.099%.
    # The fixture's own line adds 1 ns to the delay.
    lassign [pwl8_run hd3 {fx_tau 10n}] figures
    list [expr {[dict get $figures dynamic_error_pct] < 0.2}] [benchrun::near [dict get $figures dynamic_delay_ns] 11.0 0.5]
} -result {1 1}

# conditions and netlists the benches cannot run on
puts "pwl8: bad conditions and netlists"
test pwl8-codes-missing {a condition with no tail codes in the parameter dict fails} -body {
    pwl8_run bw {} tt 85
} -returnCodes error -match glob -result {*no tail code for tt,85*}
test pwl8-dc-unsplit {a netlist without the converter's parts cannot give the supply split, so dc fails} -body {
    pwl8_run dc {}
} -returnCodes error -match glob -result {*no modules in pwl8*}
test pwl8-codes-range {a code outside the tail DAC fails} -body {
    pwl8::codes {segment {{index 1 trim_codes {tt,27 64}}}} tt 27
} -returnCodes error -match glob -result {*tail code '64'*}

# supply split of a small converter netlist
set small ".subckt pwl8 vin iout vdd vss\nxmod1 a b iout t c vdd vss vdd vss module_w2p9\nxin1 vin a c vdd vss shin_np\nxref1 t b c s vdd vss shref_np\nXMiladder_tap8 tap8 p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=24\nXMicut_p p p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2\n.ends"
test pwl8-split-parts {every part gets its own supply, the module clamp drain too} -body {
    set text [pwl8::split_supply $small]
    list [regexp {xmod1 a b iout t c vdd_modules vss vdd_modules vss module_w2p9} $text] \
        [regexp {xin1 vin a c vdd_input vss shin_np} $text] [regexp {XMiladder_tap8 tap8 p vdd_ladder vdd_ladder} $text] \
        [regexp {XMicut_p p p vdd_bias vdd_bias} $text] [regexp {Vpart_reference vdd vdd_reference 0\n.*\.ends} $text]
} -result {1 1 1 1 1}
# The extracted netlist is flat, and its inner nets carry the instance names.
set flat ".subckt pwl8 vin iout vdd vss\nX0 xmod1_sxa xmod1_pc vdd vdd pfet w=4 l=8\nX1 vinp1 xin1_pb vdd vdd pfet w=1 l=2\nX2 vrefp1 xref1_pr vdd vdd pfet w=1 l=2\nX3 tap8 piladder vdd vdd pfet w=6 l=8\nX6 piladder piladder vdd vdd pfet w=6 l=8\nX4 icut_mod1 pwl8_bias_picut vdd vdd pfet w=2 l=4\nX5 vdd vdd vdd vdd pfet w=4 l=2\nC0 vdd xmod1_x 1f\n.ends"
test pwl8-split-flat {every device of a flat netlist goes to the part whose inner nets it touches} -body {
    set text [pwl8::split_supply $flat]
    list [regexp {X0 xmod1_sxa xmod1_pc vdd_modules vdd_modules} $text] [regexp {X1 vinp1 xin1_pb vdd_input vdd_input} $text] \
        [regexp {X2 vrefp1 xref1_pr vdd_reference} $text] [regexp {X3 tap8 piladder vdd_ladder} $text] [regexp {X6 piladder piladder vdd_ladder} $text] \
        [regexp {X4 icut_mod1 pwl8_bias_picut vdd_bias} $text] [regexp {X5 vdd_bias vdd_bias} $text] [regexp {C0 vdd xmod1_x} $text]
} -result {1 1 1 1 1 1 1 1}
test pwl8-split-missing {a netlist without a ladder source fails} -body {
    pwl8::split_supply [string map {XMiladder_tap8 XMother} $small]
} -returnCodes error -match glob -result {*no ladder in pwl8*}

# ladder headroom on hand-made sweeps
# The tap follows the supply at 0.05 V/V down to 2.7 V and at 0.95 V/V below, so its slope crosses
# 0.5 between the steps that end at 2.70 and 2.69 V, halfway, at a supply of 2.70 V: 600 mV of margin.
proc ladder_sweep {knee low high} {
    set supply {}
    set top {}
    for {set k 0} {$k <= 100} {incr k} {
        set v [expr {3.3 - 0.01 * $k}]
        lappend supply $v
        lappend top [expr {$v >= $knee ? 2.6 - $low * (3.3 - $v) : 2.6 - $low * (3.3 - $knee) - $high * ($knee - $v)}]
    }
    list $supply $top
}
puts "pwl8: ladder headroom"
test pwl8-ladder-edge {the edge lies where the slope of the tap reaches one half} -body {
    lassign [pwl8::ladder_edge {*}[ladder_sweep 2.7 0.05 0.95]] edge slope
    list [format %.3f $edge] [format %.3f $slope]
} -result {2.700 0.050}
test pwl8-ladder-steep {a tap that follows the supply at 0.5 V/V from the start has no margin} -body {
    format %.3f [lindex [pwl8::ladder_edge {*}[ladder_sweep 3.3 0.5 0.5]] 0]
} -result 3.295
test pwl8-ladder-never {a tap that never follows the supply fails} -body {
    pwl8::ladder_edge {*}[ladder_sweep 1.0 0.05 0.95]
} -returnCodes error -match glob -result {*never follows*}
test pwl8-ladder-rising {a sweep that does not fall fails} -body {
    pwl8::ladder_edge {3.0 3.1 3.2} {2.6 2.6 2.6}
} -returnCodes error -match glob -result {*does not fall*}

# dc figures on hand-made tables
proc dc_folder {peak {bad {}}} {
    global root
    set folder [file join $root build tests pwl8-dc-[pid]-[incr ::pwl8_count]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder pwl8_dc_sweep] w]
    puts $handle " v-sweep isink idd imodules iinput ireference iladder ibias"
    for {set k 0} {$k <= 33} {incr k} {
        set v [expr {0.1 * $k}]
        set sink [expr {1e-5 * ($v - 1.65) + ($k == 15 ? 1e-7 : 0.0)}]
        set idd [expr {$k == $peak ? 500e-6 : 400e-6}]
        set modules [expr {$k == $peak ? 250e-6 : 200e-6}]
        puts $handle [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" $v $sink $idd $modules 120e-6 40e-6 3e-6 20e-6]
    }
    close $handle
    set handle [open [file join $folder pwl8_dc_ladder] w]
    puts $handle " v-sweep vtop"
    lassign [ladder_sweep 2.9 0.05 0.95] supply top
    foreach v $supply t $top {
        puts $handle [format "%.9e %.9e" $v $t]
    }
    close $handle
    set handle [open [file join $folder pwl8_dc_setup.txt] w]
    puts $handle "vdd 3.3"
    close $handle
    if {$bad ne {}} {
        set handle [open [file join $folder pwl8_dc_sweep] a]
        puts $handle $bad
        close $handle
    }
    return $folder
}
proc dc_figures {folder} {
    set handle [open [file join $folder post.tcl] w]
    puts $handle "source {[file join $::root benches pwl8.tcl]}\npwl8::post_dc ."
    close $handle
    benchrun::figures [benchrun::exec_log $folder tclsh post.tcl]
}
puts "pwl8: dc figures"
# The bump of 0.1 uA at 1.5 V stands 0.1 uA off the line over a swing of 27 uA, 0.370%.
foreach {name peak} {first 0 middle 12 last 33} {
    test pwl8-dc-peak-$name "the largest supply is found when it lies $name" -body {
        set figures [dc_figures [dc_folder $peak]]
        list [format %.1f [dict get $figures idd_ua]] [format %.1f [dict get $figures idd_at_v]] \
            [format %.1f [dict get $figures idd_modules_ua]] [format %.1f [dict get $figures idd_bias_ua]] \
            [format %.3f [dict get $figures untrimmed_error_pct]] [format %.1f [dict get $figures swing_ua]] \
            [format %.0f [dict get $figures ladder_margin_mv]]
    } -result [list 500.0 [format %.1f [expr {0.1 * $peak}]] 250.0 87.0 0.370 27.0 400]
}
test pwl8-dc-garbled {a garbled sweep fails} -body {
    dc_figures [dc_folder 12 "3.4 x 1 1 1 1 1 1"]
} -returnCodes error -match glob -result {*holds 'x'*}
test pwl8-dc-missing {a missing ladder sweep fails} -body {
    set folder [dc_folder 12]
    file delete [file join $folder pwl8_dc_ladder]
    dc_figures $folder
} -returnCodes error -match glob -result {*missing table*}
