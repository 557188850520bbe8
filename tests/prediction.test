# Size predictions against module sweeps

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {devices equations targets params refdac size} {
    source [file join $root lib kenseg $part.tcl]
}

# Sweep the module schematic at one corner, 27 C, tail reference 2.5 uA
# One ngspice process per corner takes the gm sweep and both common-mode sweeps.
# The lower end is where the pair current falls 2% below its value at 2.45 V, and the upper end where
# the slope at balance, from vinp - vrefp = +-50 mV, falls 2%. The pair current is read from the
# devices, which the schematic netlist allows.
proc module_sweeps {root corner} {
    set netlist [file join $root build netlist module.spice]
    if {![file exists $netlist]} {
        error "no module netlist at $netlist, run make netlist first"
    }
    set folder [file join $root build tests prediction-$corner-[pid]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set handle [open [file join $folder sweep.sp] w]
    puts $handle "* prediction sweeps at $corner
.lib $lib $corner
.include $netlist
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
set wr_singlescale
dc vdiff -0.25 0.25 0.005
let isink = -i(vout)
meas dc vdown when isink=-1u
meas dc vup when isink=1u
let gm = 2u/(vup - vdown)
echo \"point gm \$&gm\"
save all @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5\[id\] @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5\[id\]
alter vdiff dc = 0.05
dc vcm 1.0 3.3 0.02
let isink = -i(vout)
let pair = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5\[id\] + @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5\[id\]
wrdata plus.txt isink pair
alter vdiff dc = -0.05
dc vcm 1.0 3.3 0.02
let isink = -i(vout)
wrdata minus.txt isink
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b sweep.sp 2>@1} log]
    cd $here
    if {$status || ![regexp {point gm (\S+)} $log -> gm]} {
        error "ngspice failed at $corner: [string range $log end-400 end]"
    }

    # Read the slope along the common mode
    set columns [dict create]
    foreach side {plus minus} {
        set handle [open [file join $folder $side.txt]]
        set rows [list]
        foreach line [split [read $handle] "\n"] {
            if {[llength $line] >= 2} {
                lappend rows $line
            }
        }
        close $handle
        dict set columns $side $rows
    }
    set slopes [list]
    foreach plus [dict get $columns plus] minus [dict get $columns minus] {
        lappend slopes [list [lindex $plus 0] [expr {([lindex $plus 1] - [lindex $minus 1]) / 0.1}] [lindex $plus 2]]
    }
    set centre [lsearch -index 0 -real -sorted -increasing -bisect $slopes 2.45]
    set reference [lindex $slopes $centre 1]
    set current [lindex $slopes $centre 2]
    set low [lindex $slopes 0 0]
    for {set k $centre} {$k >= 0} {incr k -1} {
        if {[lindex $slopes $k 2] < 0.98 * $current} {
            set low [lindex $slopes $k 0]
            break
        }
    }
    set high [lindex $slopes end 0]
    for {set k $centre} {$k < [llength $slopes]} {incr k} {
        if {[lindex $slopes $k 1] < 0.98 * $reference} {
            set high [lindex $slopes $k 0]
            break
        }
    }
    file delete -force $folder
    return [dict create gm $gm vmin $low vmax $high]
}

# Predict the same figures from the device table and the drawn pair
proc predicted {corner} {
    set pair [kenseg::size::device $corner 27 pair 2.7 4]
    set beta [dict get $pair beta]
    set gm [expr {[kenseg::eq::slope $beta 10e-6] * [dict get $pair gm_ratio]}]
    lassign [kenseg::size::window 10e-6 $beta 3.3 $corner 27] low high
    dict create gm $gm vmin $low vmax $high
}

puts "prediction: figure corner size ngspice error"
foreach corner {tt ss ff} {
    puts "prediction: sweeping the module at $corner, 27 C"
    set measured [module_sweeps $root $corner]
    set expected [predicted $corner]
    foreach figure {gm vmin vmax} {
        set sized [dict get $expected $figure]
        set swept [dict get $measured $figure]
        set error [expr {100.0 * ($sized - $swept) / $swept}]
        set unit [expr {$figure eq "gm" ? "uA/V" : "V"}]
        set scale [expr {$figure eq "gm" ? 1e6 : 1.0}]
        set line [format "%s %s: size %.3f %s, ngspice %.3f %s, %+.1f%%" $figure $corner \
            [expr {$sized * $scale}] $unit [expr {$swept * $scale}] $unit $error]
        puts "  $line"
        test prediction-$figure-$corner "size $figure within 20% of the module at $corner" -body {
            listed_check prediction-$figure-$corner [expr {abs($error) <= 20.0}] $line
        } -result 1
    }
}
