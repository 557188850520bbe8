# mod_level and mod_dc measurements on the ideal module

source [file join [file dirname [info script]] benchrun.tcl]

proc dc {overrides} {
    benchrun::run mod_dc module_ideal $overrides mod_dc.tcl
}
proc level {overrides} {
    benchrun::run mod_level module_ideal $overrides mod_level.tcl
}
proc near {value expected tolerance} {
    benchrun::near $value $expected $tolerance
}

# ideal segment
test mod_dc-ideal {ideal clipped line gives the set figures} -body {
    set figures [dc {}]
    list [near [dict get $figures gm_uav] 11.85 0.05] \
        [near [dict get $figures gm_code0_uav] [expr {11.85 * sqrt(0.65)}] 0.05] \
        [near [dict get $figures gm_code63_uav] [expr {11.85 * sqrt(1.35)}] 0.05] \
        [expr {[dict get $figures curvature_pct] < 0.005}] \
        [near [dict get $figures window_margin_mv] 750 2] \
        [near [dict get $figures idd_code63_ua] 40.387 0.01]
} -result {1 1 1 1 1 1}
test mod_level-ideal {ideal clipped line gives the set levels and clamps} -body {
    set figures [level {}]
    list [near [dict get $figures gm_uav] 11.85 0.05] \
        [near [dict get $figures tail_scale] 1.0 0.01] \
        [near [dict get $figures icut_hi_ua] 2.0 0.001] \
        [near [dict get $figures icut_lo_ua] -2.0 0.001] \
        [near [dict get $figures level_spread_pct] 0.0 0.01] \
        [near [dict get $figures clamp_na] 7.0 0.01] \
        [near [dict get $figures idd_ua] 39.512 0.01]
} -result {1 1 1 1 1 1 1}

# levels, both orders and just past the row
test mod_level-level-high {high level larger than low} -body {
    set figures [level {fx_hi 2.05u}]
    list [near [dict get $figures icut_hi_ua] 2.05 0.001] [near [dict get $figures level_spread_pct] 2.5 0.01]
} -result {1 1}
test mod_level-level-low {low level larger than high} -body {
    set figures [level {fx_lo -2.05u}]
    list [near [dict get $figures icut_lo_ua] -2.05 0.001] [near [dict get $figures level_spread_pct] 2.5 0.01]
} -result {1 1}
test mod_level-level-past {spread just past 2 percent} -body {
    set figures [level {fx_hi 2.041u}]
    expr {[dict get $figures level_spread_pct] > 2.0 && [near [dict get $figures level_spread_pct] 2.05 0.01]}
} -result 1

# curvature: a narrow bump of height b leaves b/2 after the minimax fit
test mod_dc-curvature-past {bump just past 0.10 percent} -body {
    set figures [dc {fx_bump 66n}]
    near [dict get $figures curvature_pct] [expr {100 * 33e-9 / 32e-6}] 0.002
} -result 1
test mod_dc-curvature-inside {bump just inside 0.10 percent} -body {
    set figures [dc {fx_bump 62n}]
    expr {[dict get $figures curvature_pct] < 0.10 && [near [dict get $figures curvature_pct] [expr {100 * 31e-9 / 32e-6}] 0.002]}
} -result 1

# clamp currents, the larger one picked in both orders
test mod_level-clamp-x {x clamp larger} -body {
    near [dict get [level {fx_ixclamp 25n fx_iyclamp 3n}] clamp_na] 25 0.01
} -result 1
test mod_level-clamp-y {y clamp larger} -body {
    near [dict get [level {fx_ixclamp 3n fx_iyclamp 25n}] clamp_na] 25 0.01
} -result 1
test mod_level-clamp-past {clamp just past 20 nA} -body {
    near [dict get [level {fx_ixclamp 21n fx_iyclamp 0}] clamp_na] 21 0.01
} -result 1

# pair window, nearer edge below and above
test mod_dc-window-low {lower edge nearer} -body {
    near [dict get [dc {fx_wlo 1.9 fx_whi 3.1}] window_margin_mv] 550 2
} -result 1
test mod_dc-window-high {upper edge nearer} -body {
    near [dict get [dc {fx_wlo 1.8 fx_whi 2.95}] window_margin_mv] 500 2
} -result 1
# The window sweep has 10 mV steps and a sharp edge is placed at the last good point,
# so a true margin of 45 mV reads between 35 and 45 mV.
test mod_dc-window-past {margin just under 50 mV} -body {
    set margin [dict get [dc {fx_whi 2.495}] window_margin_mv]
    expr {$margin < 50 && $margin >= 35}
} -result 1

# gm and the target tail setting
test mod_dc-gm-low {low gm asks for more tail current} -body {
    set figures [dc {fx_gm 11u}]
    list [near [dict get $figures gm_uav] 11.0 0.05] [near [dict get $figures tail_scale] [expr {(11.85 / 11.0) ** 2}] 0.01]
} -result {1 1}
test mod_dc-gm-reach-high {a target past the top code stops at 1.35} -body {
    near [dict get [dc {fx_gm 10u}] tail_scale] 1.35 1e-6
} -result 1
# offset and step, both signs and just past the rows
test mod_level-offset-past {an offset just past 13 mV reads as itself} -body {
    near [dict get [level {fx_offset 13.5m}] offset_mv] 13.5 0.05
} -result 1
test mod_level-offset-negative {a negative offset keeps its sign} -body {
    near [dict get [level {fx_offset -7m}] offset_mv] -7.0 0.05
} -result 1
test mod_level-step {the step is the high level less the low level} -body {
    list [near [dict get [level {fx_hi 2.1u}] step_ua] 4.1 0.001] [near [dict get [level {fx_lo -2.2u}] step_ua] 4.2 0.001]
} -result {1 1}
test mod_level-gm-low {the level bench finds the same tail setting} -body {
    set figures [level {fx_gm 11u}]
    list [near [dict get $figures gm_uav] 11.0 0.05] [near [dict get $figures tail_scale] [expr {(11.85 / 11.0) ** 2}] 0.01]
} -result {1 1}
test mod_level-gm-reach-high {the level bench stops at 1.35 too} -body {
    near [dict get [level {fx_gm 10u}] tail_scale] 1.35 1e-6
} -result 1
test mod_level-gm-reach-low {a target past the bottom code stops at 0.65, and the levels are still read} -body {
    set figures [level {fx_gm 25u fx_hi 9u}]
    list [near [dict get $figures tail_scale] 0.65 1e-6] [near [dict get $figures level_spread_pct] 350 0.1]
} -result {1 1}

# supply at code 63, and at the trimmed tail just past 50 uA with the larger state in both orders
# The trimmed supply is ibase, ihigh in the high state, the 2.5 uA tail and 2 uA cut references and 12 nA of clamps.
test mod_dc-supply-code63 {supply at tail code 63 and the design-point reference} -body {
    set figures [dc {fx_ibase 50.113u}]
    list [near [dict get $figures idd_code63_ua] 60.5 0.01] [near [dict get $figures idd_code63_lo_ua] 55.5 0.01]
} -result {1 1}
test mod_level-supply-past {trimmed supply just past 50 uA in the high state} -body {
    set figures [level {fx_ibase 40.988u}]
    list [near [dict get $figures idd_ua] 50.5 0.01] [near [dict get $figures idd_hi_ua] 50.5 0.01] \
        [near [dict get $figures idd_lo_ua] 45.5 0.01]
} -result {1 1 1}
test mod_level-supply-low-state {trimmed supply picks the low state when it draws more} -body {
    set figures [level {fx_ibase 40.988u fx_ihigh -5u}]
    list [near [dict get $figures idd_ua] 45.5 0.01] [near [dict get $figures idd_lo_ua] 45.5 0.01] \
        [near [dict get $figures idd_hi_ua] 40.5 0.01]
} -result {1 1 1}

# missing and garbled input
test mod_dc-dead {a module with no gain fails} -body {
    dc {fx_gm 0}
} -returnCodes error -match glob -result *
test mod_level-dead {a module with no gain fails the level bench too} -body {
    level {fx_gm 0}
} -returnCodes error -match glob -result *

proc post_on {setup {script mod_dc.tcl}} {
    set folder [file join $benchrun::root build tests garbled]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $setup {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    benchrun::exec_log $folder tclsh [file join $benchrun::root benches $script] .
}
test mod_dc-missing {missing tables fail} -body {
    post_on {mod_dc_setup.txt "icut 2e-6\nvref 2.45\nhalf 0.17\n"}
} -returnCodes error -match glob -result {*missing table*}
test mod_dc-garbled {a garbled table fails} -body {
    set table " v-sweep isink\n-0.5 -2e-6\n0.0 abc\n0.5 2e-6\n"
    post_on [list mod_dc_setup.txt "icut 2e-6\nvref 2.45\nhalf 0.17\n" mod_dc_minus $table mod_dc_target $table mod_dc_plus $table]
} -returnCodes error -match glob -result {*holds 'abc'*}
test mod_dc-empty-setup {an empty setup fails} -body {
    post_on {mod_dc_setup.txt ""}
} -returnCodes error -match glob -result {*no number for icut*}
test mod_level-missing {a missing transfer fails} -body {
    post_on {mod_level_setup.txt "icut 2e-6\nvref 2.45\n"} mod_level.tcl
} -returnCodes error -match glob -result {*missing table*}
test mod_level-garbled {a garbled transfer fails} -body {
    set table " v-sweep isink ixclamp iyclamp idd\n-0.5 -2e-6 0 0 1e-5\n0.0 2e-7 0 0 1e-5\n0.5 2e-6 0 nan 1e-5\n"
    post_on [list mod_level_setup.txt "icut 2e-6\nvref 2.45\n" mod_level_target $table] mod_level.tcl
} -returnCodes error -match glob -result {*holds 'nan'*}
test mod_level-short-column {a transfer without the clamp columns fails} -body {
    set table " v-sweep isink\n-0.5 -2e-6\n0.0 0\n0.5 2e-6\n"
    post_on [list mod_level_setup.txt "icut 2e-6\nvref 2.45\n" mod_level_target $table] mod_level.tcl
} -returnCodes error -match glob -result {*no column ixclamp*}
