# Level shifter kinds

namespace eval kenseg::shifters {
    # Every follower finger runs at the current of its kind's finger, in the input cell and in its
    # one-finger replica in the reference cell, so both paths run at the same current density.
    # Stages come first stage first, p a pfet follower with its well on its source and n an nfet
    # follower on the substrate.
    # loads is the number of segments whose pair gates the input cell is drawn to drive, and
    # level the input at which shift_dc reads the shift.
    variable kinds [dict create \
        psfz {stages {{type p w 1 l 4 finger 3 fingers 2}} loads 1 level 0.469} \
        psfh {stages {{type p w 0.5 l 2 finger 2 fingers 12}} loads 1 level 0.806} \
        psfm {stages {{type p w 0.5 l 1.5 finger 2 fingers 12}} loads 1 level 1.144} \
        psf  {stages {{type p w 1 l 0.5 finger 1 fingers 16}} loads 2 level 1.481} \
        npm  {stages {{type n w 16 l 0.5 finger 1 fingers 4} {type p w 0.5 l 1.5 finger 2 fingers 8}} loads 1 level 1.819} \
        np   {stages {{type n w 16 l 0.5 finger 1 fingers 4} {type p w 2 l 1 finger 1 fingers 16}} loads 2 level 2.325} \
        npl  {stages {{type n w 8 l 1 finger 1 fingers 4} {type p w 4 l 1 finger 1 fingers 8}} loads 1 level 2.831}]

    # Resistor of the reference shifter and its current from ishift
    variable resistor_bars 4
    variable resistor_bar_length 8.75
    variable resistor_width 0.35
    variable ishift_ua 1.0

    # Bias mirrors, one unit per uA of icut, ishift or stage current
    # bias_density is in uA per um of width, at a length of bias_length um.
    variable icut_ua 2.0
    variable bias_length 2
    variable bias_density 1.0
}

# Names of the kinds
proc kenseg::shifters::names {} {
    variable kinds
    dict keys $kinds
}

# One kind's entry, failing on an unknown name
proc kenseg::shifters::kind {name} {
    variable kinds
    if {![dict exists $kinds $name]} {
        error "shifter kind '$name' is not one of [join [dict keys $kinds] {, }]"
    }
    dict get $kinds $name
}

# Follower current of one stage in the input or the reference cell, in uA
proc kenseg::shifters::stage_current {stage side} {
    set fingers [expr {$side eq "input" ? [dict get $stage fingers] : 1}]
    return [expr {[dict get $stage finger] * $fingers}]
}

# Supply of one cell in uA, followers and bias branches from vdd
# The icut and ishift inputs come from the bias cell and are not counted here.
proc kenseg::shifters::supply {name side} {
    variable ishift_ua
    set total 0.0
    set pfet_bias 0
    foreach stage [dict get [kind $name] stages] {
        set total [expr {$total + [stage_current $stage $side]}]
        if {[dict get $stage type] eq "p"} {
            set pfet_bias 1
        }
    }

    # Add the pfet bias diode, and the resistor source and its diode
    if {$pfet_bias} {
        set total [expr {$total + 1.0}]
    }
    if {$side eq "reference"} {
        set total [expr {$total + 2.0 * $ishift_ua}]
    }
    return $total
}

# Largest draw of an input cell where pwl8 drives it, from 0.3 to 3.0 V
proc kenseg::shifters::largest_draw {vin draw} {
    if {[llength $vin] != [llength $draw]} {
        error "shifters: [llength $vin] inputs for [llength $draw] supply values"
    }
    set largest {}
    foreach v $vin current $draw {
        if {$v >= 0.3 - 1e-9 && $v <= 3.0 + 1e-9 && ($largest eq {} || $current > $largest)} {
            set largest $current
        }
    }
    if {$largest eq {}} {
        error "shifters: no supply value between 0.3 and 3.0 V"
    }
    return $largest
}

# Units and finger width of a bias device that carries current uA
proc kenseg::shifters::bias {current} {
    variable bias_density
    if {![string is double -strict $current]} {
        error "shifters: bias current '$current' is not a number"
    }
    set units [expr {round($current)}]
    if {$units < 1 || abs($current - $units) > 1e-9} {
        error "shifters: a bias current of $current uA is not a whole number of 1 uA units"
    }
    return [list $units [expr {1.0 / $bias_density}]]
}

# Ports of the input or the reference cell in schematic order, each with its use
proc kenseg::shifters::ports {side} {
    switch $side {
        input {return {vin input vinp output icut input vdd power vss ground}}
        reference {return {vtap input vrefp output icut input ishift input vdd power vss ground}}
        default {error "shifters: side '$side' is not input or reference"}
    }
}

# One kit device line, W as the total over its fingers
proc kenseg::shifters::device {name drain gate source body model l w fingers} {
    format "%s %s %s %s %s %s L=%g W=%g nf=%d m=1" $name $drain $gate $source $body $model \
        $l [expr {$w * $fingers}] $fingers
}

# One bias device line, of as many units as it carries uA
proc kenseg::shifters::unit {name drain gate source body model current} {
    variable bias_length
    lassign [bias $current] units width
    device $name $drain $gate $source $body $model $bias_length $width $units
}

# Schematic of one cell as SPICE lines, from .subckt to .ends
proc kenseg::shifters::cell {name side} {
    variable icut_ua
    variable ishift_ua
    variable resistor_bars
    variable resistor_bar_length
    variable resistor_width
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set ports [dict keys [ports $side]]
    set previous [lindex $ports 0]
    if {$side eq "reference"} {
        set lines [list ".subckt shref_$name [join $ports { }]"]
        set output_net vsh
    } else {
        set lines [list ".subckt shin_$name [join $ports { }]"]
        set output_net [lindex $ports 1]
    }

    # Add the icut diode, the pfet bias feed and its diode
    lappend lines [unit XMB icut icut vss vss $nfet $icut_ua]
    lappend lines [unit XMBP pb icut vss vss $nfet 1]
    lappend lines [unit XMPB pb pb vdd vdd $pfet 1]

    # Add each follower and its sink or source
    set stages [dict get [kind $name] stages]
    set index 0
    foreach stage $stages {
        incr index
        foreach key {w l finger fingers} {
            if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]]} {
                error "shifters: stage $index of $name has no number for $key"
            }
        }
        set out [expr {$index == [llength $stages] ? $output_net : "s$index"}]
        set fingers [expr {$side eq "input" ? [dict get $stage fingers] : 1}]
        set size [list [dict get $stage l] [dict get $stage w] $fingers]
        set current [stage_current $stage $side]
        switch [dict get $stage type] {
            n {
                lappend lines [device XMF$index vdd $previous $out vss $nfet {*}$size]
                lappend lines [unit XMK$index $out icut vss vss $nfet $current]
            }
            p {
                lappend lines [device XMF$index vss $previous $out $out $pfet {*}$size]
                lappend lines [unit XMS$index $out pb vdd vdd $pfet $current]
            }
            default {
                error "shifters: stage $index of $name has type '[dict get $stage type]', not n or p"
            }
        }
        set previous $out
    }

    # Add the ishift mirrors and the resistor bars from vrefp down to vsh
    if {$side eq "reference"} {
        lappend lines [unit XMI ishift ishift vss vss $nfet $ishift_ua]
        lappend lines [unit XMIS vsh ishift vss vss $nfet $ishift_ua]
        lappend lines [unit XMIC pr ishift vss vss $nfet $ishift_ua]
        lappend lines [unit XMPR pr pr vdd vdd $pfet $ishift_ua]
        lappend lines [unit XMPS vrefp pr vdd vdd $pfet $ishift_ua]
        set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %g $resistor_width]]
        set top vrefp
        for {set bar 1} {$bar <= $resistor_bars} {incr bar} {
            set bottom [expr {$bar == $resistor_bars ? "vsh" : "r$bar"}]
            lappend lines [format "XR%d %s %s vss %s L=%g mult=1 m=1" $bar $top $bottom $model $resistor_bar_length]
            set top $bottom
        }
    }
    lappend lines .ends
    return $lines
}

# Schematics of every shifter cell, the text of cells/shifters.spice
proc kenseg::shifters::netlist {} {
    set lines [list "* Generated by tclsh tools/shifter_cells.tcl, do not edit" "" "* Input shifters" ""]
    foreach name [names] {
        lappend lines {*}[cell $name input] ""
    }
    lappend lines "* Reference shifters" \
        "* One finger of each input follower at its finger current, then the resistor, which carries the" \
        "* ishift current up from vsh to vrefp." ""
    foreach name [names] {
        lappend lines {*}[cell $name reference] ""
    }
    return [join [lrange $lines 0 end-1] "\n"]\n
}
