#!/usr/bin/env tclsh
# Segment placement study

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {devices equations targets params refdac size ngspice shifters placement} {
    source [file join $root lib kenseg $part.tcl]
}
set reuse [expr {"-reuse" in $argv}]
set argv [lsearch -all -inline -not -exact $argv -reuse]
set name [expr {[llength $argv] ? [lindex $argv 0] : "pwl8"}]
set folder [file join $root build size_dev placement_$name]
set params [file join $root designs $name $name.params]
set result_file [file join $root designs $name $name.placement]
set output [file join $root doc placement.md]
set corners {tt ss ff}
set temperatures {-40 27 125}
set conditions {}
foreach corner $corners {
    foreach temp $temperatures {
        lappend conditions $corner,$temp
    }
}
set kinds [kenseg::shifters::names]

# The ladder top has about 0.3 V of headroom at 3.135 V, so no tap may lie above it.
set tap_low 0.05
set tap_high 2.835
set gain_min 0.5

# Read the sizing and the extracted cells
set sizing [kenseg::params::read $params {segment itail_ua icut_ua}]
set icut [expr {[dict get $sizing icut_ua] * 1e-6}]
set itail [expr {[dict get $sizing itail_ua] * 1e-6}]
set segments [dict get $sizing segment]
set codes [dict get [lindex $segments 0] trim_codes]
set netlists [list [file join $root build extracted module.spice]]
foreach kind $kinds {
    lappend netlists [file join $root build extracted shin_$kind.spice] [file join $root build extracted shref_$kind.spice]
}
foreach netlist $netlists {
    if {![file readable $netlist]} {
        puts stderr "placement: $netlist is missing; run make and signoff extract signoff/module.toml first"
        exit 1
    }
}

# Write one deck per corner
# The module window is swept at the trimmed tail current of each temperature, and every shifter cell
# is swept over the whole input range, with ishift made as the bias cell will make it.
proc deck {corner} {
    global temperatures codes itail netlists kinds segments
    set half [expr {[dict get [lindex $segments 0] width] / 2.0}]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* placement sweeps at $corner" ".lib $lib $corner"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines ".include [file join $::root benches continuation.spice]" \
        "Vdd vdd 0 3.3" "Vdc vdd_clamp 0 3.3" "Vsc vss_clamp 0 0" "Vout iout 0 1.65" \
        "Vcm vrefp 0 2.45" "Vdiff vdiff 0 0" "Ein vinp vrefp vdiff 0 1" \
        "Itail vdd itail 2.5u" "Icut vdd icut 2u" \
        "Xdut vinp vrefp iout itail icut vdd_clamp vss_clamp vdd 0 module" \
        "Vin vin 0 1.65" "Vbg bg 0 1.2" \
        "XRbg bg sense 0 sky130_fd_pr__res_xhigh_po_0p35 L=210 mult=1 m=1" "Vsense sense 0 0"
    foreach kind $kinds {
        lappend lines "Vsi_$kind vdd_in_$kind 0 3.3" "Ici_$kind vdd icut_in_$kind 2u" \
            "Xin_$kind vin in_$kind icut_in_$kind vdd_in_$kind 0 shin_$kind" \
            "Icr_$kind vdd icut_ref_$kind 2u" "Fsr_$kind vdd ishift_ref_$kind Vsense 1" \
            "Xref_$kind vin ref_$kind icut_ref_$kind ishift_ref_$kind vdd 0 shref_$kind"
    }
    lappend lines ".control" "set wr_singlescale"
    foreach temp $temperatures {
        set code [dict get $codes $corner,$temp]
        set reference [expr {$itail * [kenseg::size::ptat $temp] * [kenseg::size::scale $code] / 4.0}]
        lappend lines "option temp=$temp" "alter itail dc=$reference"
        foreach {side vdiff} [list low [expr {-$half}] mid 0 high $half] {
            lappend lines "alter vdiff dc=$vdiff" "dc vcm 1.0 3.3 0.01" "let isink = -i(vout)" \
                "wrdata window_${corner}_${temp}_$side isink"
        }
        set vectors [list]
        foreach kind $kinds {
            lappend vectors v(in_$kind) v(ref_$kind) i(vsi_$kind)
        }
        lappend lines "dc vin 0 3.3 0.01" "wrdata shifters_${corner}_$temp $vectors"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Read a wrdata table of one scale and several vectors into columns, scale first
proc table {file} {
    if {![file readable $file]} {
        error "placement: ngspice wrote no $file"
    }
    set columns {}
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] < 2} {
            continue
        }
        foreach value $line {
            kenseg::placement::number "a value of [file tail $file]" $value
        }
        set row $line
        if {$columns eq {}} {
            set columns [lrepeat [llength $row] {}]
        }
        for {set k 0} {$k < [llength $row]} {incr k} {
            lset columns $k [concat [lindex $columns $k] [list [lindex $row $k]]]
        }
    }
    return $columns
}

# Linear interpolation on a sweep
proc at {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs $k-1]
        set x1 [lindex $xs $k]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys $k-1]
            return [expr {$y0 + ([lindex $ys $k] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "placement: $x V lies outside the sweep"
}

# Ends of the band around 2.45 V where the output stays within 1% of Icut of its level there
proc band {xs ys tolerance} {
    set centre 2.45
    set reference [at $xs $ys $centre]
    set low [lindex $xs 0]
    set high [lindex $xs end]
    foreach x $xs y $ys {
        if {abs($y - $reference) > $tolerance} {
            if {$x < $centre} {
                set low $x
            } elseif {$x < $high} {
                set high $x
            }
        }
    }
    return [list $low $high]
}

# Run the sweeps, one ngspice process per corner
set windows [dict create]
set sweeps [dict create]
foreach corner $corners {
    # Read the last run's sweeps with -reuse, while the document is being worked on
    if {!$reuse} {
        puts "placement: sweeping the extracted module and shifters at $corner"
        kenseg::ngspice::batch $folder $corner [deck $corner]
    }
    foreach temp $temperatures {
        set low 0.0
        set high 3.3
        foreach side {low mid high} {
            lassign [table [file join $folder window_${corner}_${temp}_$side]] xs ys
            lassign [band $xs $ys [expr {0.01 * $icut}]] edge_low edge_high
            set low [expr {max($low, $edge_low)}]
            set high [expr {min($high, $edge_high)}]
        }
        dict set windows $corner,$temp [list $low $high]
        set columns [table [file join $folder shifters_${corner}_$temp]]
        set vin [lindex $columns 0]
        set index 1
        foreach kind $kinds {
            dict set sweeps $corner,$temp $kind [dict create vin $vin \
                input [lindex $columns $index] reference [lindex $columns [expr {$index + 1}]] \
                supply [lmap current [lindex $columns [expr {$index + 2}]] {expr {-1e6 * $current}}]]
            incr index 3
        }
        puts [format "placement: %s %s C window %.3f to %.3f V" $corner $temp $low $high]
    }
}

# Supply of each input cell at ss and 125 C, the largest draw between 0.3 and 3.0 V
set kind_table [dict create]
foreach kind $kinds {
    set sweep [dict get $sweeps ss,125 $kind]
    set draw [kenseg::shifters::largest_draw [dict get $sweep vin] [dict get $sweep supply]]
    dict set kind_table $kind [dict create loads [dict get [kenseg::shifters::kind $kind] loads] supply $draw]
}

# Shift of both paths at each kind's level, for the spread rows
set bands [dict create]
foreach kind $kinds {
    set level [dict get [kenseg::shifters::kind $kind] level]
    foreach path {input reference} {
        set values {}
        foreach condition $conditions {
            set sweep [dict get $sweeps $condition $kind]
            lappend values [expr {1e3 * ([at [dict get $sweep vin] [dict get $sweep $path] $level] - $level)}]
        }
        dict set bands $kind $path [list [format %.1f [tcl::mathfunc::min {*}$values]] [format %.1f [tcl::mathfunc::max {*}$values]]]
    }
}

# Place every segment on every kind
# The tap is set at tt and 27 C so that both paths meet at the centre, and the reference shifter
# then carries it to its shifted reference at every condition. An input path whose gain falls
# below one half inside the segment counts as clipped, and a tap outside the ladder as out of reach.
set margins [dict create]
set details [dict create]
foreach segment $segments {
    set index [dict get $segment index]
    set centre [dict get $segment centre]
    set half [expr {[dict get $segment width] / 2.0}]
    foreach kind $kinds {
        set nominal [dict get $sweeps tt,27 $kind]
        set vin [dict get $nominal vin]
        set meet [at $vin [dict get $nominal input] $centre]
        if {[catch {kenseg::placement::inverse $vin [dict get $nominal reference] $meet} tap]} {
            dict set margins $index $kind -1.0
            dict set details $index $kind [dict create margin -1.0 limit "no tap reaches it" tap {} gain {} drift {} shifted {}]
            continue
        }
        set shifted [dict create]
        set drift 0.0
        set gain_least 1e9
        foreach condition $conditions {
            set sweep [dict get $sweeps $condition $kind]
            dict set shifted $condition [at $vin [dict get $sweep reference] $tap]
            set input_here [at $vin [dict get $sweep input] $centre]
            set drift [expr {max($drift, abs([dict get $shifted $condition] - $input_here))}]
            foreach edge [list [expr {$centre - $half}] [expr {$centre + $half}]] {
                set step 0.02
                set gain [expr {([at $vin [dict get $sweep input] [expr {$edge + $step}]] \
                    - [at $vin [dict get $sweep input] [expr {$edge - $step}]]) / (2 * $step)}]
                set gain_least [expr {min($gain_least, $gain)}]
            }
        }
        lassign [kenseg::placement::worst $shifted $windows] worst where end
        set limit "$where, $end"
        if {$gain_least < $gain_min} {
            set worst -1.0
            set limit "input path clips"
        } elseif {$tap < $tap_low || $tap > $tap_high} {
            set worst -1.0
            set limit "tap outside the ladder"
        }
        set gain [expr {([at $vin [dict get $nominal input] [expr {$centre + 0.02}]] \
            - [at $vin [dict get $nominal input] [expr {$centre - 0.02}]]) / 0.04}]
        dict set margins $index $kind $worst
        dict set details $index $kind [dict create margin $worst limit $limit tap $tap gain $gain \
            drift $drift shifted $shifted]
    }
}

# Choose the kinds and their groups
set choice [kenseg::placement::choose [lmap segment $segments {dict get $segment index}] $margins $kind_table]
set placement [dict create]
set group_index 0
foreach group [dict get $choice groups] {
    lassign $group kind members
    incr group_index
    foreach member $members {
        set entry [dict get $details $member $kind]
        set by_condition [dict create]
        dict for {condition value} [dict get $entry shifted] {
            dict set by_condition $condition [format %.1f [expr {1e3 * [lindex [kenseg::placement::margin $value {*}[dict get $windows $condition]] 0]}]]
        }
        dict set placement $member [dict create kind $kind group $group_index margins $by_condition \
            tap [format %.4f [dict get $entry tap]] gain [format %.4f [dict get $entry gain]] \
            margin_mv [format %.1f [expr {1e3 * [dict get $entry margin]}]] limit [dict get $entry limit] \
            drift_mv [format %.1f [expr {1e3 * [dict get $entry drift]}]]]
    }
}
set supply [dict get $choice supply]
set refusals {}
foreach index [dict get $choice unplaced] {
    set best {}
    foreach kind $kinds {
        set entry [dict get $details $index $kind]
        if {$best eq {} || [dict get $entry margin] > [lindex $best 1]} {
            set best [list $kind [dict get $entry margin] [dict get $entry limit]]
        }
    }
    lassign $best kind value limit
    set shifted [dict get $details $index $kind shifted]
    if {$shifted ne {}} {
        puts "placement: segment $index on $kind, margin in mV at each condition:[join [lmap condition $conditions {format { %s %.0f} $condition [expr {1e3 * [lindex [kenseg::placement::margin [dict get $shifted $condition] {*}[dict get $windows $condition]] 0]}]}] {}]"
    }
    lappend refusals [format "segment %d: no shifter kind places it, best %s at %.1f mV (%s)" $index $kind [expr {1e3 * $value}] $limit]
}
set allowance 80.0
if {$supply > $allowance} {
    lappend refusals [format "input shifters: %.1f uA at ss and 125 C against %.0f uA" $supply $allowance]
}
foreach index [dict keys $placement] {
    set entry [dict get $placement $index]
    puts [format "placement: segment %d on %s (group %d), tap %.3f V, worst margin %s mV at %s" $index \
        [dict get $entry kind] [dict get $entry group] [dict get $entry tap] [dict get $entry margin_mv] [dict get $entry limit]]
}
foreach refusal $refusals {
    puts "placement: refused, $refusal"
}
puts [format "placement: input shifters draw %.1f uA at ss and 125 C" $supply]

# Write the study's result
set window_out [dict create]
dict for {condition window} $windows {
    dict set window_out $condition [lmap value $window {format %.3f $value}]
}
kenseg::params::write $result_file "tclsh tools/placement.tcl $name" [dict create \
    name $name \
    windows $window_out \
    kinds [dict map {kind entry} $kind_table {dict replace $entry supply [format %.2f [dict get $entry supply]]}] \
    bands $bands \
    placement $placement \
    supply_ua [format %.1f $supply] \
    refusals $refusals]
puts "placement: wrote [file tail $result_file]"
if {$name ne "pwl8"} {
    exit 0
}

# Write the document
set window_rows {}
foreach corner $corners {
    set line "| $corner |"
    foreach temp $temperatures {
        lassign [dict get $windows $corner,$temp] low high
        append line [format " %.2f to %.2f V |" $low $high]
    }
    lappend window_rows $line
}
set kind_rows {}
foreach kind $kinds {
    set stages [dict get [kenseg::shifters::kind $kind] stages]
    set text [join [lmap stage $stages {format "%s W=%g/%g x%d at %g uA" \
        [dict get {p PSF n NSF} [dict get $stage type]] [dict get $stage w] [dict get $stage l] \
        [dict get $stage fingers] [expr {[dict get $stage finger] * [dict get $stage fingers]}]}] ", then "]
    lassign [dict get $bands $kind input] low high
    lassign [dict get $bands $kind reference] ref_low ref_high
    lappend kind_rows [format "| %s | %s | %d | %.0f to %.0f mV | %.0f to %.0f mV | %.1f uA |" $kind $text \
        [dict get $kind_table $kind loads] $low $high $ref_low $ref_high [dict get $kind_table $kind supply]]
}
set margin_rows {}
foreach segment $segments {
    set index [dict get $segment index]
    set line [format "| %d | %.3f V |" $index [dict get $segment centre]]
    foreach kind $kinds {
        set entry [dict get $details $index $kind]
        if {[dict get $entry margin] <= -1.0} {
            append line " [dict get $entry limit] |"
        } else {
            append line [format " %.0f |" [expr {1e3 * [dict get $entry margin]}]]
        }
    }
    lappend margin_rows $line
}
set placement_rows {}
foreach segment $segments {
    set index [dict get $segment index]
    if {[dict exists $placement $index]} {
        set entry [dict get $placement $index]
        lappend placement_rows [format "| %d | %.3f V | nfet | %s | %d | %.3f V | %s mV | %s | %s mV |" $index \
            [dict get $segment centre] [dict get $entry kind] [dict get $entry group] [dict get $entry tap] \
            [dict get $entry margin_mv] [dict get $entry limit] [dict get $entry drift_mv]]
    } else {
        lappend placement_rows [format "| %d | %.3f V | | | | | | refused | |" $index [dict get $segment centre]]
    }
}
set module_p [expr {[llength [dict get $choice unplaced]] ? "The pfet-input module_p was not part of this study, and it is the remaining lever for the refused segments." : "Every segment is placed on the nfet-input module, so the pfet-input module_p is not needed and is not drawn."}]
set summary [expr {[llength $refusals] ? "The study refuses the following, and these refusals stand in the pending list.\n\n[join [lmap refusal $refusals {string cat {- } $refusal}] \n]" : "Every segment is placed, and the input shifters stay within the 80 uA allowance."}]

set text "# Segment placement

Every segment of pwl8 uses the nfet-input module. Its input passes through an input level shifter, shared with its neighbour where one cell places both, and its ladder tap passes through a reference shifter of the same kind. The shifter kinds, and the segments each one serves, are chosen from ngspice sweeps of the extracted module and the extracted shifter cells at tt, ss and ff and -40, 27 and 125 C.

The tables were made by this run. The first command writes the trimmed tail codes that set the module's tail current in each sweep, the second extracts the cells, and the third runs the sweeps (one ngspice process per corner) and writes this file and designs/pwl8/pwl8.placement.

    bin/kenseg size -fn linear -vin 0.3:3.0 -segments 8 -vdd 3.3 -draft
    make all && signoff extract signoff/module.toml module [join [lmap kind $kinds {string cat shin_$kind { } shref_$kind}] { }]
    tclsh tools/placement.tcl

## Window

The window is the range of vrefp over which the module output at vinp - vrefp of 0 and of plus and minus half a segment width stays within 1% of Icut of its value at vrefp = 2.45 V. This is the definition of the mod_dc window row, so a segment whose shifted reference sits 50 mV inside these ends meets that row.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
[join $window_rows \n]

## Shifter kinds

Every follower of an input cell is repeated as one finger in the reference cell at the same finger current, so both paths run at the same current density. The reference cell ends in a res_xhigh_po resistor that carries the ishift current, a bandgap voltage over a resistor of the same width, so its drop is a resistor ratio and about 0.2 V at every corner. The shift bands below are read at each kind's own input level over the nine conditions, and the supply is the input cell's largest draw between 0.3 and 3.0 V at ss and 125 C. The shift_dc rows of the module sign-off hold these bands.

| kind | followers of the input cell | loads | input shift | reference shift | supply |
|---|---|---|---|---|---|
[join $kind_rows \n]

## Margins in mV

The worst margin of each segment on each kind, over the nine conditions.

| segment | centre | [join $kinds { | }] |
|---|---|[string repeat ---| [llength $kinds]]
[join $margin_rows \n]

## Placement

Runs of neighbouring segments share one input cell of a kind that places all of them, up to its loads, and the cover of least supply is kept. The tap is the ladder voltage that makes both paths meet at the segment centre at tt and 27 C, and the drift is the largest distance between the two paths at the centre over the nine conditions, which the trim takes up at each condition.

| segment | centre | pair | shifter | input cell | tap | worst margin | worst at | drift |
|---|---|---|---|---|---|---|---|---|
[join $placement_rows \n]

The input shifters draw [format %.1f $supply] uA at ss and 125 C against the 80 uA allowance. $module_p

$summary
"
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "placement: wrote [file tail $output]"
