# shift_tran figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. lib kenseg shifters.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]

# The pair of a placed segment works with its gate between these levels.
set low 2.0
set high 3.0

# Read the static transfer and the ramp
set columns {}
foreach kind [kenseg::shifters::names] {
    lappend columns v(in_$kind)
}
set static [measure::read_table [file join $folder shift_tran_static] [concat v-sweep $columns]]
set ramp [measure::read_table [file join $folder shift_tran_ramp] [concat time v(vin) $columns]]

# Compare each output with its static transfer at the same input
foreach kind [kenseg::shifters::names] {
    set error [measure::tracking [dict get $ramp time] [dict get $ramp v(vin)] [dict get $ramp v(in_$kind)] \
        [dict get $static v-sweep] [dict get $static v(in_$kind)] $low $high]
    measure::figure ${kind}_track_mv [expr {1e3 * $error}]
}
