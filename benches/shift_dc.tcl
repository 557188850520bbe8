# shift_dc figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. lib kenseg shifters.tcl]
source [file join [file dirname [info script]] .. lib kenseg params.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]

# Read the sweep of every cell
set columns {v-sweep}
foreach kind [kenseg::shifters::names] {
    lappend columns v(in_$kind) v(ref_$kind) i(vsi_$kind) i(vsr_$kind)
}
set table [measure::read_table [file join $folder shift_dc_sweep] $columns]
set vin [dict get $table v-sweep]

# Shift of both paths at the level of each kind, and the supply of each cell
# The input cell is read at its largest draw between 0.3 and 3.0 V, where pwl8 drives it.
set supply [dict create]
foreach kind [kenseg::shifters::names] {
    set level [dict get [kenseg::shifters::kind $kind] level]
    measure::figure ${kind}_shift_mv [expr {1e3 * [measure::shift $vin [dict get $table v(in_$kind)] $level]}]
    measure::figure ${kind}_ref_mv [expr {1e3 * [measure::shift $vin [dict get $table v(ref_$kind)] $level]}]

    set draw [lmap current [dict get $table i(vsi_$kind)] {expr {-1e6 * $current}}]
    if {[catch {kenseg::shifters::largest_draw $vin $draw} largest]} {
        measure::fail $largest
    }
    dict set supply $kind $largest
    measure::figure ${kind}_idd_ua $largest
    measure::figure ${kind}_ref_idd_ua [expr {-1e6 * [measure::at $vin [dict get $table i(vsr_$kind)] $level]}]
}

# Supply of the input cells that the pwl8 placement uses, one cell per group
set study_file [file join [file dirname [info script]] .. designs pwl8 pwl8.placement]
if {[catch {kenseg::params::read $study_file {placement}} study]} {
    measure::fail $study
}
set groups [dict create]
dict for {index entry} [dict get $study placement] {
    dict set groups [dict get $entry group] [dict get $entry kind]
}
if {[dict size $groups] == 0} {
    measure::fail "$study_file places no segment"
}
set total 0.0
dict for {group kind} $groups {
    set total [expr {$total + [dict get $supply $kind]}]
}
measure::figure input_supply_ua $total
