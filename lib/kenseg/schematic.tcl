# Converter schematic

namespace eval kenseg::schematic {
    # Ladder of res_xhigh_po_0p35 bars, sized for its current at tt and 27 C
    # The taps are a resistor ratio times the bias cell's bandgap voltage, so the sheet value
    # sets only the current.
    variable ladder_current_ua 3.0
    variable ladder_ohm_per_um 7373.8
    variable bandgap 1.2

    # Filter capacitor of every tap, cap_mim_m3_1 of side by side um
    variable cap_side 22

    # Bias mirrors: current per unit, and W, L and finger count of the nfet and pfet units
    # The finger counts are those of the layout cells pwl8_bias and pwl8_ladder.
    variable bias_units {
        icut {current 2.0 nfet {2 4 2} pfet {2 4 2}}
        ishift {current 1.0 nfet {1 4 1} pfet {1 4 2}}
        iladder {current 3.0 nfet {3 4 1} pfet {24 8 2}}
    }

    variable spacing 400
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Pin centres of an xschem symbol, relative to its origin
proc kenseg::schematic::pins {path} {
    if {![file readable $path]} {
        error "schematic: no symbol $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            dict set result $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $result] == 0} {
        error "schematic: symbol $path has no pins"
    }
    return $result
}

# Folder of a symbol as xschem names it
proc kenseg::schematic::symbol_path {symbol} {
    global env
    variable root
    if {[string match sky130_fd_pr/* $symbol]} {
        return [file join $env(PDK_ROOT) sky130A libs.tech xschem $symbol]
    }
    if {$symbol eq "lab_pin.sym"} {
        error "schematic: lab_pin.sym is placed by place itself"
    }
    return [file join $root xschem $symbol]
}

# Instance record and a net label on every pin
proc kenseg::schematic::place {symbol x y attributes nets} {
    variable pin_cache
    if {![info exists pin_cache] || ![dict exists $pin_cache $symbol]} {
        dict set pin_cache $symbol [pins [symbol_path $symbol]]
    }
    set pins [dict get $pin_cache $symbol]
    set lines [list "C \{$symbol\} $x $y 0 0 \{[join $attributes \n]\}"]
    dict for {pin net} $nets {
        if {![dict exists $pins $pin]} {
            error "schematic: $symbol has no pin $pin"
        }
        lassign [dict get $pins $pin] px py
        lappend lines [format "C {lab_pin.sym} %g %g 0 0 {name=l[incr ::kenseg::schematic::labels] lab=%s}" \
            [expr {$x + $px}] [expr {$y + $py}] $net]
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $nets $pin]} {
            error "schematic: pin $pin of $symbol is left open"
        }
    }
    return $lines
}

# One kit MOS device of total width W in nf fingers
proc kenseg::schematic::mos {type name x y size drain gate source body} {
    lassign $size width length fingers
    if {[llength $size] != 3 || ![string is integer -strict $fingers] || $fingers < 1} {
        error "schematic: $name needs W, L and a finger count, not '$size'"
    }
    set attributes [list name=$name W=$width L=$length nf=$fingers mult=1 model=${type}_g5v0d10v5 spiceprefix=X]
    place sky130_fd_pr/${type}_g5v0d10v5.sym $x $y $attributes [dict create D $drain G $gate S $source B $body]
}

# Lengths of the ladder bars from vss up to every tap
proc kenseg::schematic::ladder {taps} {
    variable ladder_current_ua
    variable ladder_ohm_per_um
    set previous 0.0
    set lengths {}
    foreach tap $taps {
        if {![string is double -strict $tap] || $tap <= $previous} {
            error "schematic: ladder taps must rise from 0 V, not reach '$tap' after $previous"
        }
        set length [expr {($tap - $previous) / ($ladder_current_ua * 1e-6) / $ladder_ohm_per_um}]
        lappend lengths [format %.2f $length]
        set previous $tap
    }
    return $lengths
}

# Length of the bench resistor that sets the ladder current from the bandgap voltage
# It is the ladder's own length scaled by the bandgap over the top tap, so every tap is a ratio.
proc kenseg::schematic::ladder_reference {taps} {
    variable bandgap
    set total [tcl::mathop::+ {*}[ladder $taps]]
    format %.2f [expr {$total * $bandgap / [lindex $taps end]}]
}

# Pair-width variant name of the module
proc kenseg::schematic::variant {width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "schematic: pair width '$width' is no width"
    }
    return module_w[string map {. p} [format %g $width]]
}

# Segments of a configuration as the schematic uses them
# Each entry holds the pair width, the input and reference kinds, the input group and the tap.
proc kenseg::schematic::segments {params placement} {
    set result {}
    foreach segment [dict get $params segment] {
        set index [dict get $segment index]
        if {![dict exists $placement placement $index]} {
            error "schematic: the placement study does not place segment $index"
        }
        set placed [dict get $placement placement $index]
        lappend result [dict create index $index width [dict get $segment pair W] \
            kind [dict get $placed kind] group [dict get $placed group] tap [dict get $placed tap]]
    }
    return $result
}

# The converter schematic
proc kenseg::schematic::converter {name params placement generator} {
    variable spacing
    variable cap_side
    variable bias_units
    variable labels 0
    set segments [segments $params $placement]
    set count [llength $segments]
    set lines [list "v {xschem version=3.4.5 file_version=1.2 (generated by $generator, do not edit)}" \
        "G {}" "K {}" "V {}" "S {}" "E {}"]

    # Ports, in the order of the symbol
    set ports [list vin in iout out]
    for {set index 1} {$index <= $count} {incr index} {
        lappend ports itail$index in
    }
    lappend ports icut in ishift in iladder in vdd inout vss inout
    set y 0
    foreach {port direction} $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C \{$symbol\} -400 $y 0 0 \{name=p[incr pin_count] lab=$port\}"
        incr y 40
    }

    # Place the input cells, one for every group
    set groups [dict create]
    foreach segment $segments {
        dict set groups [dict get $segment group] [dict get $segment kind]
    }
    set icut_nets {}
    dict for {group kind} $groups {
        set x [expr {$group * 2 * $spacing}]
        lappend lines {*}[place shin.sym $x -800 [list name=xin$group cell=shin_$kind] \
            [dict create vin vin vinp vinp$group icut icut_in$group vdd vdd vss vss]]
        lappend icut_nets icut_in$group
    }

    # Place every segment: reference cell, module, ladder bar and filter capacitor
    set lengths [ladder [lmap segment $segments {dict get $segment tap}]]
    set below vss
    foreach segment $segments length $lengths {
        set index [dict get $segment index]
        set x [expr {$index * 2 * $spacing}]
        lappend lines {*}[place shref.sym $x -400 [list name=xref$index cell=shref_[dict get $segment kind]] \
            [dict create vtap tap$index vrefp vrefp$index icut icut_ref$index ishift ishift$index vdd vdd vss vss]]
        lappend lines {*}[place module_w.sym $x 0 [list name=xmod$index cell=[variant [dict get $segment width]]] \
            [dict create vinp vinp[dict get $segment group] vrefp vrefp$index iout iout itail itail$index \
                icut icut_mod$index vdd_clamp vdd vss_clamp vss vdd vdd vss vss]]
        lappend lines {*}[place sky130_fd_pr/res_xhigh_po_0p35.sym [expr {$x + $spacing}] 400 \
            [list name=RL$index L=$length model=res_xhigh_po_0p35 spiceprefix=X mult=1] \
            [dict create P tap$index M $below B vss]]
        lappend lines {*}[place sky130_fd_pr/cap_mim_m3_1.sym [expr {$x + $spacing}] 600 \
            [list name=CF$index model=cap_mim_m3_1 W=$cap_side L=$cap_side MF=1 spiceprefix=X] \
            [dict create c0 tap$index c1 vss]]
        lappend icut_nets icut_ref$index icut_mod$index
        set below tap$index
    }

    # Mirror every bias input: nfet diode, nfet copy into a pfet diode, pfet copies to the loads
    set loads [dict create \
        icut $icut_nets \
        ishift [lmap segment $segments {string cat ishift [dict get $segment index]}] \
        iladder [list tap$count]]
    set y 900
    dict for {input entry} $bias_units {
        set nfet [dict get $entry nfet]
        set pfet [dict get $entry pfet]
        lappend lines {*}[mos nfet M${input}_d 0 $y $nfet $input $input vss vss]
        lappend lines {*}[mos nfet M${input}_n $spacing $y $nfet p$input $input vss vss]
        lappend lines {*}[mos pfet M${input}_p [expr {2 * $spacing}] $y $pfet p$input p$input vdd vdd]
        set column 3
        foreach load [dict get $loads $input] {
            lappend lines {*}[mos pfet M${input}_$load [expr {$column * $spacing}] $y $pfet $load p$input vdd vdd]
            incr column
        }
        incr y 200
    }
    return [join $lines "\n"]\n
}

# The converter symbol, whose pin order sets the port order of the netlist
proc kenseg::schematic::converter_symbol {count generator} {
    set pins [list vin in iout out]
    for {set index 1} {$index <= $count} {incr index} {
        lappend pins itail$index in
    }
    lappend pins icut in ishift in iladder in vdd inout vss inout
    set height [expr {20 * [llength $pins] / 2 + 20}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2 (generated by $generator, do not edit)}" \
        "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"]
    lappend lines "L 4 -100 -20 100 -20 {}" "L 4 100 -20 100 $height {}" "L 4 100 $height -100 $height {}" \
        "L 4 -100 $height -100 -20 {}"
    set number 0
    foreach {pin direction} $pins {
        set y [expr {20 * $number}]
        incr number
        set x [expr {$direction eq "out" ? 120 : -120}]
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s sim_pinnumber=%d}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $pin $direction $number]
        lappend lines "T {$pin} [expr {$direction eq "out" ? 95 : -95}] [expr {$y - 6}] 0 [expr {$direction eq "out" ? 1 : 0}] 0.2 0.2 {}"
    }
    lappend lines "T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}" "T {@name} 100 -40 0 0 0.25 0.25 {}"
    return [join $lines "\n"]\n
}

# Default pair width of the module, from the template of its symbol
proc kenseg::schematic::module_width {} {
    variable root
    set path [file join $root xschem module.sym]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {template="[^"]*\mwpair=([0-9.]+)} $text -> width]} {
        error "schematic: $path gives no default wpair"
    }
    return $width
}

# Module subcircuit of one pair width, from the netlist that xschem writes with W=wpair
proc kenseg::schematic::module_netlist {raw width name} {
    if {[regsub -line {^\.subckt module } $raw ".subckt $name " text] != 1} {
        error "schematic: the netlist holds no subcircuit module"
    }
    set count [regsub -all -line { W=wpair } $text " W=$width " text]
    if {$count != 2} {
        error "schematic: the module netlist has $count pair devices with W=wpair, not 2"
    }
    return $text
}
