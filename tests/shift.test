# Level shifter measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchrun.tcl]
source [file join $root benches measure.tcl]
source [file join $root lib kenseg shifters.tcl]
source [file join $root lib kenseg params.tcl]

# measure::fail ends the process, which would end the whole run, so it raises an error here instead.
proc measure::fail {message} {
    error $message
}

# Write a table whose columns are given as lists, scale first
proc write_table {path names columns} {
    set handle [open $path w]
    puts $handle " [join $names { }]"
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $handle [join [lmap column $columns {format %.9e [lindex $column $row]}] " "]
    }
    close $handle
}

# Run a post script on tables made here
proc post_on {script files} {
    set folder [file join $::root build tests shift-[pid]-[incr ::post_count]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set log [benchrun::exec_log $folder tclsh [file join $::root benches $script] .]
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A shift_dc sweep with every kind shifting by a known amount, reference 0.2 V above it
proc dc_sweep {shift_of {bad {}}} {
    set names {v-sweep}
    set columns [list [lmap k [lsearch -all [lrepeat 34 x] x] {expr {$k * 0.1}}]]
    foreach kind [kenseg::shifters::names] {
        set s [dict get $shift_of $kind]
        lappend names v(in_$kind) v(ref_$kind) i(vsi_$kind) i(vsr_$kind)
        lappend columns [lmap v [lindex $columns 0] {expr {$v + $s}}] \
            [lmap v [lindex $columns 0] {expr {$v + $s + 0.2}}] \
            [lmap v [lindex $columns 0] {expr {abs($v - 1.5) < 0.01 ? -12e-6 : -10e-6}}] \
            [lmap v [lindex $columns 0] {expr {-4e-6}}]
    }
    set path [file join $::root build tests shift-dc-[pid].txt]
    file mkdir [file dirname $path]
    write_table $path $names $columns
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$bad ne {}} {
        set text [string map [list [lindex [split $text "\n"] 5] $bad] $text]
    }
    return $text
}

# spread over conditions
puts "shift: spread over conditions"
test shift-spread-known {a known spread} -body {
    format %.3f [measure::spread {1.10 1.25 1.02 1.18}]
} -result 0.230
test shift-spread-ends-first {the largest first and the smallest last} -body {
    format %.3f [measure::spread {1.30 1.20 1.10 1.00}]
} -result 0.300
test shift-spread-ends-last {the smallest first and the largest last} -body {
    format %.3f [measure::spread {1.00 1.10 1.20 1.30}]
} -result 0.300
test shift-spread-one {a spread of one value fails} -body {
    measure::spread {1.0}
} -returnCodes error -match glob -result {*at least two*}
test shift-spread-garbled {a garbled value fails} -body {
    measure::spread {1.0 nan 1.2}
} -returnCodes error -match glob -result {*spread of 'nan'*}

# shift_dc figures on a known sweep
puts "shift: shift_dc figures"
set shift_of [dict create]
set offset 0.0
foreach kind [kenseg::shifters::names] {
    dict set shift_of $kind [expr {1.9 - $offset}]
    set offset [expr {$offset + 0.3}]
}
test shift-dc-known {every kind's shift, reference shift and supply} -body {
    set figures [post_on shift_dc.tcl [list shift_dc_sweep [dc_sweep $shift_of]]]
    set held 1
    foreach kind [kenseg::shifters::names] {
        set s [expr {1e3 * [dict get $shift_of $kind]}]
        if {abs([dict get $figures ${kind}_shift_mv] - $s) > 1e-3
            || abs([dict get $figures ${kind}_ref_mv] - $s - 200) > 1e-3
            || abs([dict get $figures ${kind}_idd_ua] - 12) > 1e-6
            || abs([dict get $figures ${kind}_ref_idd_ua] - 4) > 1e-6} {
            puts "  $kind: $figures"
            set held 0
        }
    }

    # The placement's groups each draw 12 uA in this sweep
    set groups [dict create]
    dict for {index entry} [dict get [kenseg::params::read [file join $::root designs pwl8 pwl8.placement]] placement] {
        dict set groups [dict get $entry group] 1
    }
    if {abs([dict get $figures input_supply_ua] - 12.0 * [dict size $groups]) > 1e-6} {
        puts "  input_supply_ua [dict get $figures input_supply_ua] for [dict size $groups] groups"
        set held 0
    }
    set held
} -result 1
test shift-dc-missing {a missing sweep fails} -body {
    post_on shift_dc.tcl {}
} -returnCodes error -match glob -result {*missing table*shift_dc_sweep*}
test shift-dc-garbled {a garbled sweep fails} -body {
    post_on shift_dc.tcl [list shift_dc_sweep [dc_sweep $shift_of "0.4 garbled"]]
} -returnCodes error -match glob -result {*line 6*}

# tracking error
# The ramp lags its static transfer by a fixed error on the rising half, and one kind lags by
# 50.5 mV, just past the 50 mV row.
proc tran_tables {lag_of {bad {}}} {
    set xs [lmap k [lsearch -all [lrepeat 59 x] x] {expr {0.2 + 0.05 * $k}}]
    set names {v-sweep}
    set static [list $xs]
    foreach kind [kenseg::shifters::names] {
        lappend names v(in_$kind)
        lappend static [lmap v $xs {expr {$v + 1.0}}]
    }
    set times [lmap k [lsearch -all [lrepeat 55 x] x] {expr {$k * 1e-9}}]
    set vin [lmap t $times {expr {0.3 + 0.05 * round($t / 1e-9)}}]
    set ramp [list $times $vin]
    set ramp_names {time v(vin)}
    foreach kind [kenseg::shifters::names] {
        lappend ramp_names v(in_$kind)
        set lag [dict get $lag_of $kind]
        lappend ramp [lmap v $vin {expr {$v + 1.0 - $lag}}]
    }
    set folder [file join $::root build tests]
    file mkdir $folder
    write_table [file join $folder tran-static-[pid]] $names $static
    write_table [file join $folder tran-ramp-[pid]] $ramp_names $ramp
    set texts {}
    foreach name {static ramp} {
        set handle [open [file join $folder tran-$name-[pid]]]
        lappend texts [read $handle]
        close $handle
    }
    if {$bad ne {}} {
        lset texts 1 [string map [list [lindex [split [lindex $texts 1] "\n"] 3] $bad] [lindex $texts 1]]
    }
    return [list shift_tran_static [lindex $texts 0] shift_tran_ramp [lindex $texts 1]]
}
puts "shift: tracking error"
set lag_of [dict create]
foreach kind [kenseg::shifters::names] {
    dict set lag_of $kind 0.020
}
dict set lag_of [lindex [kenseg::shifters::names] end] 0.0505
test shift-tran-past {a lag of 50.5 mV reads just past the row, the others 20 mV} -body {
    set figures [post_on shift_tran.tcl [tran_tables $lag_of]]
    set last [lindex [kenseg::shifters::names] end]
    list [format %.1f [dict get $figures ${last}_track_mv]] [expr {[dict get $figures ${last}_track_mv] > 50}] \
        [format %.1f [dict get $figures [lindex [kenseg::shifters::names] 0]_track_mv]]
} -result {50.5 1 20.0}
test shift-tran-sign {a lead counts as an error as a lag does} -body {
    set lead [dict replace $lag_of [lindex [kenseg::shifters::names] 0] -0.030]
    format %.1f [dict get [post_on shift_tran.tcl [tran_tables $lead]] [lindex [kenseg::shifters::names] 0]_track_mv]
} -result 30.0
test shift-tran-missing {a missing ramp fails} -body {
    post_on shift_tran.tcl [lrange [tran_tables $lag_of] 0 1]
} -returnCodes error -match glob -result {*missing table*shift_tran_ramp*}
test shift-tran-garbled {a garbled ramp fails} -body {
    post_on shift_tran.tcl [tran_tables $lag_of "2e-9 2.4x"]
} -returnCodes error -match glob -result {*line 4*}
test shift-tran-band {an output that never enters the band fails} -body {
    measure::tracking {0 1 2} {0.3 0.4 0.5} {0.3 0.4 0.5} {0.2 0.6} {0.2 0.6} 2.0 3.0
} -returnCodes error -match glob -result {*no sample*}

# one reference shift against a hand calculation
# The reference cell of psf should shift by the source-gate voltage of one follower finger at its
# finger current, plus the ishift current times the four resistor bars. Both parts come from
# operating points of lone kit devices, and the cell from its own schematic.
puts "shift: reference shift against a hand calculation"
test shift-hand {shref_psf against Vsg of one finger plus I * R} -body {
    set stage [lindex [dict get [kenseg::shifters::kind psf] stages] 0]
    set folder [file join $::root build tests shift-hand-[pid]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set bar $kenseg::shifters::resistor_bar_length
    set deck [join [list "* hand calculation" ".lib $lib tt" ".include [file join $::root cells shifters.spice]" \
        "Vdd vdd 0 3.3" "Vtap vtap 0 1.2" "Icut vdd icut 2u" "Ishift vdd ishift 1u" \
        "Xcell vtap vrefp icut ishift vdd 0 shref_psf" \
        "Vg g 0 1.2" "Is vdd s [dict get $stage finger]u" \
        "Xf 0 g s s sky130_fd_pr__pfet_g5v0d10v5 L=[dict get $stage l] W=[dict get $stage w] nf=1" \
        "Ir 0 r0 1u" \
        "Xr1 r0 r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=$bar mult=1 m=1" \
        "Xr2 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=$bar mult=1 m=1" \
        "Xr3 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p35 L=$bar mult=1 m=1" \
        "Xr4 r3 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$bar mult=1 m=1" \
        ".control" "op" "print v(vrefp)-v(vtap) v(s)-v(g) v(r0)" ".endc" ".end"] "\n"]
    set handle [open [file join $folder hand.sp] w]
    puts $handle $deck
    close $handle
    set log [benchrun::exec_log $folder ngspice -b hand.sp]
    regexp {v\(vrefp\)-v\(vtap\) = (\S+)} $log -> cell
    regexp {v\(s\)-v\(g\) = (\S+)} $log -> vsg
    regexp {v\(r0\) = (\S+)} $log -> drop
    set hand [expr {$vsg + $drop}]
    puts [format "  cell %.1f mV, Vsg %.1f mV plus I*R %.1f mV gives %.1f mV" [expr {1e3 * $cell}] \
        [expr {1e3 * $vsg}] [expr {1e3 * $drop}] [expr {1e3 * $hand}]]
    expr {abs($cell - $hand) < 0.01 && $drop > 0.1}
} -result 1

# tracking error against a second simulation
# A first-order follower of time constant tau lags a ramp of slope s by s * tau once it has settled,
# so at 84.8 V/us and 0.5 ns every kind must read 42.4 mV, and 84.8 mV at 1 ns.
puts "shift: tracking error of a first-order follower"
foreach {tau expected} {0.5n 42.4 1n 84.8} {
    test shift-tran-lag-$tau "a lag of $tau reads slope times tau" -body {
        set figures [benchrun::run shift_tran shifters_ideal [list fx_tau $tau] shift_tran.tcl]
        set held 1
        foreach kind [kenseg::shifters::names] {
            if {abs([dict get $figures ${kind}_track_mv] - $expected) > 0.02 * $expected} {
                puts "  $kind: [dict get $figures ${kind}_track_mv] mV"
                set held 0
            }
        }
        set held
    } -result 1
}

# largest draw where pwl8 drives the cell
puts "shift: largest draw between 0.3 and 3.0 V"
test shift-draw-first {the largest draw first in the range} -body {
    kenseg::shifters::largest_draw {0.2 0.3 1.0 3.0 3.1} {99 14 12 11 98}
} -result 14
test shift-draw-last {the largest draw last in the range} -body {
    kenseg::shifters::largest_draw {0.2 0.3 1.0 3.0 3.1} {99 11 12 14 98}
} -result 14
test shift-draw-outside {a sweep with no point between 0.3 and 3.0 V fails} -body {
    kenseg::shifters::largest_draw {0.1 3.2} {10 10}
} -returnCodes error -match glob -result {*no supply value*}
test shift-draw-uneven {unequal lengths fail} -body {
    kenseg::shifters::largest_draw {0.5 1.0} {10}
} -returnCodes error -match glob -result {*2 inputs for 1*}
