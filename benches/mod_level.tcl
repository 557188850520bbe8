# mod_level figures

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
set setup [measure::read_setup [file join $folder mod_level_setup.txt] {icut vref}]
set icut [dict get $setup icut]

# The saturated levels are read 0.45 V either side of balance, well past the clipping points.
set saturated 0.45

# read the transfer
set table [measure::read_table [file join $folder mod_level_target] {v-sweep isink ixclamp iyclamp idd}]
set vdiff [dict get $table v-sweep]
set isink [dict get $table isink]

# saturated levels
set high [measure::at $vdiff $isink $saturated]
set low [measure::at $vdiff $isink -$saturated]
measure::figure icut_hi_ua [expr {$high * 1e6}]
measure::figure icut_lo_ua [expr {$low * 1e6}]
measure::figure level_spread_pct [expr {100.0 * abs(abs($high) - abs($low)) / $icut}]
measure::figure step_ua [expr {($high - $low) * 1e6}]

# clamp currents where their diodes conduct
set clampX [dict get $table ixclamp]
set clampY [dict get $table iyclamp]
set leak [expr {max(abs([measure::at $vdiff $clampX 0.0]), abs([measure::at $vdiff $clampX $saturated]), abs([measure::at $vdiff $clampY $saturated]))}]
measure::figure clamp_na [expr {$leak * 1e9}]

# supply in each state at the trimmed tail
set idd [dict get $table idd]
set states {}
foreach state {lo active hi} point [list -$saturated 0.0 $saturated] {
    set value [expr {1e6 * [measure::at $vdiff $idd $point]}]
    measure::figure idd_${state}_ua $value
    lappend states $value
}
measure::figure idd_ua [tcl::mathfunc::max {*}$states]
