#!/usr/bin/env tclsh
# Device table generator

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root lib kenseg devices.tcl]
set folder [file join $root build size_dev devices]
set corners {tt ss ff}
set temperatures {-40 27 125}

# Devices as drawn in the module and the followers
# name kind W L nf current, and the source-to-bulk voltages swept
set devices {
    pair   nfet 2.7 4 2 5e-6 {0 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25}
    tail   nfet 2   4 1 2.5e-6 {0}
    load   pfet 4   2 1 5e-6 {0}
    psf    pfet 4   1 1 2e-6 {0}
    nsf    nfet 4   1 1 2e-6 {0 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25}
}

# Surface potential used for the body-effect fit
set phi 0.8

# Write one deck per corner
# Every device is diode-connected on a forced current with its source on a swept source,
# so the gate-source voltage and the model's vth are read at the same operating point.
proc deck {corner} {
    global devices temperatures
    set lines [list "* device sweeps at $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        "Vhi hi 0 5" "Vlo lo 0 -2"]
    foreach {name kind width length fingers current vsbs} $devices {
        set model sky130_fd_pr__${kind}_g5v0d10v5
        if {$kind eq "nfet"} {
            lappend lines "I$name hi g$name $current" \
                "V$name s$name 0 0" \
                "X$name g$name g$name s$name 0 $model W=$width L=$length nf=$fingers"
        } else {
            lappend lines "I$name g$name lo $current" \
                "V$name s$name 0 3.3" \
                "X$name g$name g$name s$name s$name $model W=$width L=$length nf=$fingers"
        }
    }
    lappend lines ".control"
    foreach temp $temperatures {
        lappend lines "option temp=$temp"
        set steps [list]
        foreach {name kind width length fingers current vsbs} $devices {
            lappend steps [llength $vsbs]
        }
        set most [tcl::mathfunc::max {*}$steps]
        for {set step 0} {$step < $most} {incr step} {
            foreach {name kind width length fingers current vsbs} $devices {
                if {$kind eq "nfet" && $step < [llength $vsbs]} {
                    lappend lines "alter v$name dc=[lindex $vsbs $step]"
                }
            }
            lappend lines "op"
            foreach {name kind width length fingers current vsbs} $devices {
                if {$step >= [llength $vsbs]} {
                    continue
                }
                set instance "@m.x$name.msky130_fd_pr__${kind}_g5v0d10v5"
                lappend lines "let vgs = abs(v(g$name) - v(s$name))" \
                    "let vth = abs($instance\[vth\])" \
                    "let gm = $instance\[gm\]" \
                    "let gmb = $instance\[gmbs\]" \
                    "echo \"point $name $temp [lindex $vsbs $step] \$&vgs \$&vth \$&gm \$&gmb\""
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Fit the body-effect factor with the surface potential held
proc body_fit {points} {
    global phi
    set vt0 [lindex $points 0 1]
    set upper 0.0
    set lower 0.0
    foreach point [lrange $points 1 end] {
        lassign $point vsb vth
        set x [expr {sqrt($phi + $vsb) - sqrt($phi)}]
        set upper [expr {$upper + $x * ($vth - $vt0)}]
        set lower [expr {$lower + $x * $x}]
    }
    if {$lower == 0} {
        return 0.0
    }
    return [expr {$upper / $lower}]
}

# Run the decks
file mkdir $folder
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle
set points [dict create]
foreach corner $corners {
    puts "devices: sweeping $corner"
    set file [file join $folder $corner.sp]
    set handle [open $file w]
    puts $handle [deck $corner]
    close $handle
    set here [pwd]
    cd $folder
    set log [exec ngspice -b $corner.sp 2>@1]
    cd $here
    foreach line [split $log "\n"] {
        if {[lindex $line 0] eq "point"} {
            lassign $line - name temp vsb vgs vth gm gmb
            dict lappend points $corner,$name,$temp [list $vsb $vgs $vth $gm $gmb]
        }
    }
}

# Reduce each device to vt0, beta, gamma and the gm ratio
set table [dict create]
foreach corner $corners {
    foreach temp $temperatures {
        foreach {name kind width length fingers current vsbs} $devices {
            set rows [dict get $points $corner,$name,$temp]
            lassign [lindex $rows 0] - vgs vt0 gm
            set beta [expr {$current / (($vgs - $vt0) ** 2)}]
            set fit [list]
            foreach row $rows {
                lappend fit [list [lindex $row 0] [lindex $row 2]]
            }
            set gamma [body_fit $fit]
            set gm_ratio [expr {$gm / (2.0 * sqrt($beta * $current))}]
            dict set table $corner $temp $name [dict create \
                vt0 [format %.5f $vt0] \
                beta [format %.5g $beta] \
                kp [format %.5g [expr {$beta * $length / $width}]] \
                gamma [format %.5f $gamma] \
                gm_ratio [format %.4f $gm_ratio]]
        }
    }
}

# Write the table
set handle [open $output w]
puts $handle "# Generated by tools/devices.tcl from ngspice sweeps of the sky130A 5 V devices, do not edit"
puts $handle "# beta is the current over the squared overdrive, I = beta * (Vgs - vth)^2, at the current below,"
puts $handle "# with vth as the model reports it. kp is beta * L / W, gm_ratio is the model gm over 2 * sqrt(beta * I)."
puts $handle "namespace eval kenseg {}"
puts $handle "set kenseg::phi $phi"
puts $handle "set kenseg::geometry {"
foreach {name kind width length fingers current vsbs} $devices {
    puts $handle "    $name {kind $kind W $width L $length nf $fingers current $current}"
}
puts $handle "}"
puts $handle "set kenseg::devices {"
foreach corner $corners {
    puts $handle "    $corner {"
    foreach temp $temperatures {
        puts $handle "        $temp {"
        foreach {name entry} [dict get $table $corner $temp] {
            puts $handle "            $name {$entry}"
        }
        puts $handle "        }"
    }
    puts $handle "    }"
}
puts $handle "}"
close $handle
puts "devices: wrote [file tail $output]"
