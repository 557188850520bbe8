# mod_tran glitch figures

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
set setup [measure::read_setup [file join $folder mod_tran_setup.txt] {tfall trise tend}]

# The pure delay is searched up to 100 ns, three times the longest transition delay seen.
set longest 100e-9

# read the static transfer and the slow transitions
set static [measure::read_table [file join $folder mod_tran_static] {v-sweep isink}]
set slow [measure::read_table [file join $folder mod_tran_slow] {time vin isink}]
set times [dict get $slow time]

# glitch charge of each transition, pure delay removed
set worst 0.0
foreach edge {fall rise} from [list [dict get $setup tfall] [dict get $setup trise]] \
        to [list [dict get $setup trise] [dict get $setup tend]] {
    lassign [measure::glitch $times [dict get $slow vin] [dict get $slow isink] \
        [dict get $static v-sweep] [dict get $static isink] $from $to $longest] charge delay
    measure::figure glitch_${edge}_fc [expr {$charge * 1e15}]
    measure::figure glitch_${edge}_delay_ns [expr {$delay * 1e9}]
    set worst [expr {max($worst, $charge * 1e15)}]
}
measure::figure glitch_fc $worst
