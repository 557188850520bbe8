# Level shifter layouts

source layout/lib/strip.tcl
source lib/kenseg/shifters.tcl

set cell $::env(SHIFTER_CELL)
if {![regexp {^(shin|shref)_(\w+)$} $cell -> side kind]} {
    error "shifters: $cell is not shin_KIND or shref_KIND"
}
set stages [dict get [kenseg::shifters::kind $kind] stages]
set reference [expr {$side eq "shref"}]
set input_net [expr {$reference ? "vtap" : "vin"}]
set output_net [expr {$reference ? "vsh" : "vinp"}]
set bias_l $kenseg::shifters::bias_length
set side_name [expr {$reference ? "reference" : "input"}]

# Alternate a rail and a drain over the fingers of a strip
proc columns {rail drain fingers} {
    set result [list $rail]
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend result [expr {$finger % 2 ? $drain : $rail}]
    }
    return $result
}

# Add a bias strip of one unit per uA that it carries
proc bias_strip {name current gate rail drain args} {
    lassign [kenseg::shifters::bias $current] units width
    strip::add $name -w $width -l $::bias_l -gates [lrepeat $units $gate] \
        -columns [columns $rail $drain $units] {*}$args
}

# Name the output of every stage
set outputs {}
set count [llength $stages]
for {set index 1} {$index <= $count} {incr index} {
    lappend outputs [expr {$index == $count ? $output_net : "s$index"}]
}

strip::cell $cell

# Place the nfet bias: icut diode and pfet bias feed
strip::group nfet vss
bias_strip icut_diode $kenseg::shifters::icut_ua icut vss icut
bias_strip pfet_feed 1 icut vss pb -place left

# Place the sinks of every stage
foreach stage $stages out $outputs {
    if {[dict get $stage type] eq "n"} {
        bias_strip sink_$out [kenseg::shifters::stage_current $stage $side_name] icut vss $out
    }
}

# Place the ishift branch of the reference shifter
if {$reference} {
    set ishift $kenseg::shifters::ishift_ua
    bias_strip ishift_diode $ishift ishift vss ishift
    bias_strip ishift_sink $ishift ishift vss vsh -place left
    bias_strip ishift_feed $ishift ishift vss pr -place left
}

# Place the nfet followers
set previous $input_net
foreach stage $stages out $outputs {
    set fingers [expr {$reference ? 1 : [dict get $stage fingers]}]
    if {[dict get $stage type] eq "n"} {
        strip::add follower_$out -w [dict get $stage w] -l [dict get $stage l] \
            -gates [lrepeat $fingers $previous] -columns [columns vdd $out $fingers]
    }
    set previous $out
}

# Place the pfet bias diode and the stage sources
# A long source is split over rows of at most 12 fingers.
strip::group pfet vdd
bias_strip pfet_diode 1 pb vdd pb
set place left
foreach stage $stages out $outputs {
    if {[dict get $stage type] ne "p"} {
        continue
    }
    lassign [kenseg::shifters::bias [kenseg::shifters::stage_current $stage $side_name]] units width
    set row 0
    while {$units > 0} {
        set here [expr {min($units, 12)}]
        strip::add source_${out}_[incr row] -w $width -l $bias_l -gates [lrepeat $here pb] \
            -columns [columns vdd $out $here] -place $place
        set units [expr {$units - $here}]
        set place above
    }
}
if {$reference} {
    bias_strip ishift_diode_p $ishift pr vdd pr
    bias_strip ishift_source $ishift pr vdd vrefp -place left
}

# Place each pfet follower in a well of its own, tied to its source
set previous $input_net
foreach stage $stages out $outputs {
    set fingers [expr {$reference ? 1 : [dict get $stage fingers]}]
    if {[dict get $stage type] eq "p"} {
        strip::group pfet $out
        strip::add follower_$out -w [dict get $stage w] -l [dict get $stage l] \
            -gates [lrepeat $fingers $previous] -columns [columns $out vss $fingers]
    }
    set previous $out
}

# Place the resistor from vsh up to vrefp
if {$reference} {
    strip::group res vss
    strip::resistor drop -w $kenseg::shifters::resistor_width -l $kenseg::shifters::resistor_bar_length \
        -bars $kenseg::shifters::resistor_bars -ends {vrefp vsh}
}

# Make the ports in the order of the schematic
set index 0
foreach {net kind_of_port} [kenseg::shifters::ports $side_name] {
    incr index
    switch $kind_of_port {
        power {strip::port $net $index -use power}
        ground {strip::port $net $index -use ground}
        default {strip::port $net $index -direction $kind_of_port}
    }
}

strip::write
quit -noprompt
