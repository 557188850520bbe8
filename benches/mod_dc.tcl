# mod_dc figures

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]
set setup [measure::read_setup [file join $folder mod_dc_setup.txt] {icut vref half}]
set icut [dict get $setup icut]
set vref [dict get $setup vref]

# The saturated levels are read 0.45 V either side of balance, well past the clipping points.
set saturated 0.45
set swing [expr {16 * $icut}]

# read the transfers
foreach name {minus target plus} {
    set table($name) [measure::read_table [file join $folder mod_dc_$name] {v-sweep isink}]
}

# curvature at the target tail setting and 8 steps either side
set worst 0.0
foreach name {minus target plus} {
    set xs [dict get $table($name) v-sweep]
    set ys [dict get $table($name) isink]
    set levelHigh [measure::at $xs $ys $saturated]
    set levelLow [measure::at $xs $ys -$saturated]
    lassign [measure::slice $xs $ys -$saturated $saturated] xs ys
    lassign [measure::clip_fit $xs $ys $levelLow $levelHigh] deviation
    set percent [expr {100.0 * $deviation / $swing}]
    measure::figure curvature_${name}_pct $percent
    set worst [expr {max($worst, $percent)}]
}
measure::figure curvature_pct $worst

# pair window with the active region, 1% of Icut from the level at vref
set margins {}
foreach side {0 1 2} {
    set window [measure::read_table [file join $folder mod_dc_window$side] {v-sweep isink}]
    lassign [measure::band_edges [dict get $window v-sweep] [dict get $window isink] $vref [expr {0.01 * $icut}]] below above
    lappend margins $below $above
}
measure::figure window_margin_mv [expr {1000.0 * [tcl::mathfunc::min {*}$margins]}]

# supply in each state at tail code 63 and the design-point reference
set supply [measure::read_table [file join $folder mod_dc_supply] {v-sweep idd}]
set states {}
foreach state {lo active hi} point [list -$saturated 0.0 $saturated] {
    set value [expr {1e6 * [measure::at [dict get $supply v-sweep] [dict get $supply idd] $point]}]
    measure::figure idd_code63_${state}_ua $value
    lappend states $value
}
measure::figure idd_code63_ua [tcl::mathfunc::max {*}$states]
