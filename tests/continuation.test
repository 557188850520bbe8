# DC sweep continuation under the HSPICE mode

set root [file dirname [file dirname [file normalize [info script]]]]

# Sweep the schematic module near balance, with or without the continuation instance
# Returns the count of sweeps, of gmin-stepping fallbacks and the balance input.
proc sweep_module {root continuation} {
    set netlist [file join $root build netlist module.spice]
    if {![file readable $netlist]} {
        error "missing $netlist, run make netlist first"
    }
    set folder [file join $root build tests continuation-[pid]-$continuation]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set extra [expr {$continuation ? ".include [file join $root benches continuation.spice]" : ""}]
    set handle [open [file join $folder sweep.sp] w]
    puts $handle "* continuation check
.lib $lib tt
.include $netlist
$extra
Vdd vdd 0 3.3
Vdc vdd_clamp 0 3.3
Vsc vss_clamp 0 0
Vout iout 0 1.65
Vcm vrefp 0 2.45
Vdiff vdiff 0 0
Ein vinp vrefp vdiff 0 1
Itail vdd itail 2.5u
Icut vdd icut 2u
Xdut vinp vrefp iout itail icut vdd_clamp vss_clamp vdd 0 module
.control
dc vdiff -0.1 0.1 0.01
let isink = -i(vout)
meas dc vbalance when isink=0
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b sweep.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    if {![regexp -line {^vbalance\s*=\s*(\S+)} $log -> balance] || ![string is double -strict $balance]} {
        error "no balance point in the log: [string range $log end-400 end]"
    }
    set sweeps [regexp -all -line {^No\. of Data Rows} $log]
    set fallbacks [regexp -all -line {Starting dynamic gmin stepping} $log]
    file delete -force $folder
    return [list $sweeps $fallbacks $balance]
}

puts "continuation: sweeping the schematic module at tt, 27 C, with and without the instance"
lassign [sweep_module $root 1] sweeps_with fallbacks_with balance_with
lassign [sweep_module $root 0] sweeps_without fallbacks_without balance_without
puts "  with the instance: $fallbacks_with gmin fallbacks over $sweeps_with sweep, balance $balance_with V"
puts "  without it: $fallbacks_without gmin fallbacks over $sweeps_without sweep, balance $balance_without V"

# Only the first point of a sweep may start from the junction guess.
test continuation-fallbacks {one fallback at most per sweep with the instance} -body {
    list $sweeps_with [expr {$fallbacks_with <= $sweeps_with}]
} -result {1 1}
test continuation-hsa-cold {every point falls back without the instance} -body {
    listed_check continuation-hsa-cold [expr {$fallbacks_without >= 21}] \
        "$fallbacks_without gmin fallbacks over 21 points without the instance"
} -result 1
test continuation-same-balance {both paths find the same balance within 10 uV} -body {
    expr {abs($balance_with - $balance_without) < 1e-5}
} -result 1
