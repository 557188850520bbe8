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

    # Bias units, uA per um of width at L = 4
    variable bias_length 4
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
