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

# cell schematics from the kind table
puts "shift: cell schematics from the kind table"

# Read a netlist's device lines into a dict by cell and instance name
proc cell_devices {text} {
    set devices [dict create]
    set cell {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt (\S+)} $line -> cell]} {
            continue
        }
        if {$line eq ".ends"} {
            set cell {}
        } elseif {$cell ne {} && [regexp {^X} $line]} {
            dict set devices $cell [lindex $line 0] $line
        }
    }
    return $devices
}

# List the device lines of the second netlist that differ from the first
proc changed_devices {before after} {
    set old [cell_devices $before]
    set changed {}
    dict for {cell devices} [cell_devices $after] {
        dict for {name line} $devices {
            if {![dict exists $old $cell $name] || [dict get $old $cell $name] ne $line} {
                lappend changed "$cell $line"
            }
        }
    }
    return $changed
}

# Netlist of a copy of the kind table with one stage entry changed
proc netlist_with {kind stage key value} {
    set saved $kenseg::shifters::kinds
    set stages [dict get $saved $kind stages]
    lset stages $stage [dict replace [lindex $stages $stage] $key $value]
    dict set kenseg::shifters::kinds $kind stages $stages
    try {
        return [kenseg::shifters::netlist]
    } finally {
        set kenseg::shifters::kinds $saved
    }
}

test shift-cells-committed {cells/shifters.spice is the netlist of the kind table} -body {
    set handle [open [file join $root cells shifters.spice]]
    set committed [read $handle]
    close $handle
    set fresh [kenseg::shifters::netlist]
    set number 0
    foreach old [split $committed "\n"] new [split $fresh "\n"] {
        incr number
        if {$old ne $new} {
            puts "  line $number committed '$old', kind table '$new'"
            puts "  run tclsh tools/shifter_cells.tcl after a change to the kind table"
            break
        }
    }
    expr {$committed eq $fresh}
} -result 1
test shift-cells-script {tools/shifter_cells.tcl writes the netlist under its own title} -body {
    set path [file join $root build tests shifter-cells-[pid].spice]
    file mkdir [file dirname $path]
    benchrun::exec_log $root tclsh tools/shifter_cells.tcl $path
    set handle [open $path]
    set written [read $handle]
    close $handle
    file delete $path
    list [lindex [split $written "\n"] 0] [expr {$written eq [kenseg::shifters::netlist]}]
} -result {{* Generated by tclsh tools/shifter_cells.tcl, do not edit} 1}
set kinds_before $kenseg::shifters::kinds
test shift-cells-pfet-fingers {12 in place of 16 np pfet fingers changes that follower and its source} -body {
    changed_devices [kenseg::shifters::netlist] [netlist_with np 1 fingers 12]
} -result {{shin_np XMF2 vss s1 vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=24 nf=12 m=1} {shin_np XMS2 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=12 nf=12 m=1}}
test shift-cells-nfet-fingers {6 in place of 4 npl nfet fingers changes that follower and its sink} -body {
    changed_devices [kenseg::shifters::netlist] [netlist_with npl 0 fingers 6]
} -result {{shin_npl XMF1 vdd vin s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=48 nf=6 m=1} {shin_npl XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=6 nf=6 m=1}}
test shift-cells-restored {the kind table is whole again after the changed copies} -body {
    expr {$kenseg::shifters::kinds eq $kinds_before}
} -result 1
test shift-cells-units {every bias device is W/L 1/2 per uA} -body {
    set wrong {}
    dict for {cell devices} [cell_devices [kenseg::shifters::netlist]] {
        dict for {name line} $devices {
            if {[regexp {^XM(B|BP|PB|K\d|S\d|I|IS|IC|PR|PS)$} $name]} {
                regexp {L=(\S+) W=(\S+) nf=(\d+)} $line -> l w nf
                if {$l != 2 || $w != $nf} {
                    lappend wrong "$cell $name"
                }
            }
        }
    }
    set wrong
} -result {}
test shift-cells-half-unit {a finger current of 1.5 uA, half a unit in the reference cell, fails} -body {
    netlist_with psf 0 finger 1.5
} -returnCodes error -match glob -result {*1.5 uA is not a whole number*}
test shift-cells-no-current {a stage of no current fails} -body {
    netlist_with psf 0 finger 0
} -returnCodes error -match glob -result {*0 uA is not a whole number*}
test shift-cells-garbled-current {a garbled finger current fails} -body {
    netlist_with psf 0 finger 2x
} -returnCodes error -match glob -result {*stage 1 of psf has no number for finger*}
test shift-cells-missing-length {a stage without a length fails} -body {
    set saved $kenseg::shifters::kinds
    dict set kenseg::shifters::kinds psf stages [list [dict remove [lindex [dict get $saved psf stages] 0] l]]
    try {
        kenseg::shifters::netlist
    } finally {
        set kenseg::shifters::kinds $saved
    }
} -returnCodes error -match glob -result {*stage 1 of psf has no number for l*}
test shift-cells-type {a stage that is neither n nor p fails} -body {
    netlist_with psf 0 type q
} -returnCodes error -match glob -result {*type 'q', not n or p*}
test shift-cells-side {a side that is neither input nor reference fails} -body {
    kenseg::shifters::cell psf output
} -returnCodes error -match glob -result {*side 'output'*}

# supply of a cell by hand
# psfz input: 2 fingers at 3 uA and the 1 uA pfet bias diode. psfz reference: one finger at 3 uA,
# the diode, and ishift twice (vrefp source and its diode). np input: 4 nfet fingers at 1 uA,
# 16 pfet fingers at 1 uA and the diode.
puts "shift: cell supply by hand"
foreach {kind side expected} {psfz input 7.0 psfz reference 6.0 np input 21.0 np reference 5.0} {
    test shift-supply-$kind-$side "$kind $side cell draws $expected uA" -body {
        kenseg::shifters::supply $kind $side
    } -result $expected
}

# loads where they are used
# The placement study read each kind's loads into pwl8.placement, and shift_tran drives each input
# cell into as many modules.
puts "shift: loads against the placement and shift_tran"
test shift-loads-placement {every kind's loads as the placement recorded them} -body {
    set recorded [dict get [kenseg::params::read [file join $root designs pwl8 pwl8.placement]] kinds]
    set wrong {}
    foreach kind [kenseg::shifters::names] {
        set loads [dict get [kenseg::shifters::kind $kind] loads]
        if {![dict exists $recorded $kind loads] || [dict get $recorded $kind loads] != $loads} {
            lappend wrong "$kind $loads"
        }
    }
    set wrong
} -result {}
test shift-loads-bench {shift_tran drives every input cell into its loads} -body {
    set handle [open [file join $root benches shift_tran.sp]]
    set deck [read $handle]
    close $handle
    set wrong {}
    foreach kind [kenseg::shifters::names] {
        set drawn [llength [regexp -all -inline -line "^Xload_${kind}_\\d+ in_$kind " $deck]]
        set loads [dict get [kenseg::shifters::kind $kind] loads]
        if {$drawn != $loads} {
            lappend wrong "$kind $loads loads, $drawn modules"
        }
    }
    set wrong
} -result {}
