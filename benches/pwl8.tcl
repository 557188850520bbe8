# pwl8 benches dc, bw and hd3

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here converter.tcl]
source [file join $root lib kenseg params.tcl]
source [file join $root lib kenseg ngspice.tcl]

namespace eval pwl8 {
    # Parts of the supply split: the instance names of the schematic, and the inner nets of the
    # extracted netlist, where signoff keeps a net's instance prefix unless its name is unique
    variable parts {modules ^xmod input ^xin reference ^xref ladder ^XMiladder}
    variable flat_parts {modules {^xmod\d+_} input {^xin\d+_} reference {^xref\d+_} ladder {^(pwl8_ladder_\S+|piladder)$}}
    variable settle_ns 150.0
    variable first_mhz 10.0
    variable dc_frequency 1.0
    variable longest_delay 200e-9
    variable slope_limit 0.5
}

# Read the environment that signoff gives a command, with the run folder as default
proc pwl8::setting {name {default {}}} {
    global env
    if {[info exists env(SIGNOFF_$name)] && $env(SIGNOFF_$name) ne ""} {
        return $env(SIGNOFF_$name)
    }
    if {$default eq {}} {
        measure::fail "SIGNOFF_$name is not set"
    }
    return $default
}

# Text of a file
proc pwl8::slurp {path} {
    if {![file readable $path]} {
        measure::fail "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Deck lines of a bench file without its title and .end
proc pwl8::body {name} {
    set lines [lrange [split [slurp [file join $::here $name]] "\n"] 1 end]
    join [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}] "\n"
}

# Tail codes of every segment at the condition, from the parameter dict
# The benches run at these codes until trim finds its own, and say so.
proc pwl8::codes {params process temp} {
    set condition $process,[format %g $temp]
    set lines {}
    foreach segment [dict get $params segment] {
        set index [dict get $segment index]
        if {![dict exists $segment trim_codes $condition]} {
            measure::fail "segment $index has no tail code for $condition in the parameter dict"
        }
        set code [dict get $segment trim_codes $condition]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            measure::fail "segment $index has tail code '$code' at $condition, which the tail DAC cannot set"
        }
        lappend lines ".param code$index=$code"
    }
    return [join $lines "\n"]
}

# Part of the converter that a line of its netlist belongs to
# The schematic keeps the instances, whose names give the part. The extracted netlist is flat, and
# there a device belongs to the part of the instance whose inner nets it touches, named INSTANCE_NET.
proc pwl8::part_of {line flat} {
    variable parts
    variable flat_parts
    if {!$flat} {
        dict for {name pattern} $parts {
            if {[regexp -nocase $pattern [lindex $line 0]]} {
                return $name
            }
        }
        return bias
    }
    foreach word [lrange $line 1 end] {
        if {[string match *=* $word]} {
            break
        }
        dict for {name pattern} $flat_parts {
            if {[regexp -nocase $pattern $word]} {
                return $name
            }
        }
    }
    return bias
}

# Netlist with a zero-volt source in the supply of every part of the converter
# Every part must be found, in the instances of the schematic or the inner nets of the extracted netlist.
proc pwl8::split_supply {netlist} {
    variable parts
    set out {}
    set inside 0
    set found [dict create]
    set flat [expr {![regexp -nocase -line {^xmod\d} $netlist]}]
    foreach line [split $netlist "\n"] {
        if {[regexp -nocase {^\.subckt pwl8\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            foreach part [concat [dict keys $parts] bias] {
                lappend out "Vpart_$part vdd vdd_$part 0"
            }
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set part [part_of $line $flat]
            set words [lmap word $line {expr {$word eq "vdd" ? "vdd_$part" : $word}}]
            if {$words ne $line} {
                dict set found $part 1
                set line [join $words " "]
            }
        }
        lappend out $line
    }
    foreach part [concat [dict keys $parts] bias] {
        if {![dict exists $found $part]} {
            measure::fail "the netlist has no $part in pwl8 to split the supply by"
        }
    }
    join $out "\n"
}

# Run one deck in the run folder and fail on any ngspice error
proc pwl8::simulate {folder name text} {
    kenseg::ngspice::prepare $folder $name $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [slurp [file join $folder $name.log]]
    set bad [regexp -inline -line {^\s*((Error|ERROR|Fatal)\M|error:).*$|^.*(Timestep too small|simulation\(s\) aborted).*$} $log]
    if {$status || [llength $bad]} {
        measure::fail "ngspice failed on $name: [lindex [concat $bad [list $message]] 0]; see [file join $folder $name.log]"
    }
}

# Deck of one run: header, netlist, testbench, control, then the codes and parameters
# The last definition of a parameter wins, so the testbench defaults come before the run's values.
proc pwl8::deck {title netlist codes control parameters} {
    set lines [list "* $title" ".include [pwl8::setting HEADER]" ".include $netlist" [body pwl8_tb.sp] [body $control] $codes]
    foreach {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines ".end"
    join $lines "\n"
}

# Output sine runs of the bw and hd3 benches
proc pwl8::sine {folder netlist codes label frequency static {lead 0}} {
    variable settle_ns
    set settle [expr {int(ceil($settle_ns * 1e-9 * $frequency - 1e-9))}]
    set settle [expr {max(1, $settle)}]
    set name pwl8_$label
    simulate $folder $name [deck "pwl8 $label" $netlist $codes pwl8_sine.sp \
        [list frequency $frequency settle $settle static $static lead $lead]]
    file rename -force [file join $folder pwl8_wave] [file join $folder ${name}_wave]
    set table [measure::read_table [file join $folder ${name}_wave] {time v(vin) isink}]

    # Keep the last of repeated time points, which ngspice writes at breakpoints
    set times {}
    set vin {}
    set isink {}
    foreach time [dict get $table time] v [dict get $table v(vin)] i [dict get $table isink] {
        if {[llength $times] && $time == [lindex $times end]} {
            lset vin end $v
            lset isink end $i
            continue
        }
        lappend times $time
        lappend vin $v
        lappend isink $i
    }
    list $times $vin $isink [expr {$settle / double($frequency)}]
}

# Static transfer that the sine runs wrote
proc pwl8::static {folder} {
    set table [measure::read_table [file join $folder pwl8_static] {v-sweep isink}]
    list [dict get $table v-sweep] [dict get $table isink]
}

# dc figures from the sweep and the ladder headroom
proc pwl8::post_dc {folder} {
    set table [measure::read_table [file join $folder pwl8_dc_sweep] {v-sweep isink idd imodules iinput ireference iladder ibias}]
    set vin [dict get $table v-sweep]
    set idd [dict get $table idd]

    # Find the largest supply and split it by part
    set largest 0
    for {set k 1} {$k < [llength $idd]} {incr k} {
        if {[lindex $idd $k] > [lindex $idd $largest]} {
            set largest $k
        }
    }
    set total [lindex $idd $largest]
    measure::figure idd_ua [expr {$total * 1e6}]
    measure::figure idd_at_v [lindex $vin $largest]
    set inside 0.0
    foreach part {modules input reference ladder} {
        set value [lindex [dict get $table i$part] $largest]
        set inside [expr {$inside + $value}]
        measure::figure idd_${part}_ua [expr {$value * 1e6}]
    }
    measure::figure idd_bias_ua [expr {($total - $inside) * 1e6}]

    # Measure the untrimmed transfer against its endpoint line
    lassign [converter::endpoint_error $vin [dict get $table isink] 0.3 3.0] error swing
    measure::figure swing_ua [expr {$swing * 1e6}]
    measure::figure untrimmed_error_pct $error

    # Find the supply at which the top tap has fallen by the drop
    set setup [measure::read_setup [file join $folder pwl8_dc_setup.txt] {vdd}]
    set ladder [measure::read_table [file join $folder pwl8_dc_ladder] {v-sweep vtop}]
    set supply [dict get $ladder v-sweep]
    set top [dict get $ladder vtop]
    if {abs([lindex $supply 0] - [dict get $setup vdd]) > 1e-6} {
        measure::fail "the ladder sweep starts at [lindex $supply 0] V, not at the supply [dict get $setup vdd] V"
    }
    measure::figure tap_top_v [lindex $top 0]
    lassign [ladder_edge $supply $top] edge slope
    measure::figure ladder_supply_slope $slope
    measure::figure ladder_margin_mv [expr {([lindex $supply 0] - $edge) * 1e3}]
}

# Supply at which the top tap starts to follow it, from a sweep down from the nominal supply
# In saturation the tap moves by a small share of the supply through the output conductance of its
# source. The edge is the first supply at which that share reaches the limit, interpolated, and the
# share at the nominal supply is returned beside it.
proc pwl8::ladder_edge {supply top} {
    variable slope_limit
    set count [llength $supply]
    if {$count < 3 || [llength $top] != $count} {
        measure::fail "the ladder sweep has [llength $supply] supplies and [llength $top] taps"
    }
    set slopes {}
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $supply $k-1] - [lindex $supply $k]}]
        if {$step <= 0} {
            measure::fail "the ladder sweep does not fall at point $k"
        }
        lappend slopes [expr {([lindex $top $k-1] - [lindex $top $k]) / $step}]
    }
    set previous [lindex $slopes 0]
    for {set k 1} {$k < [llength $slopes]} {incr k} {
        set slope [lindex $slopes $k]
        if {$slope >= $slope_limit} {
            set middle [expr {([lindex $supply $k] + [lindex $supply $k+1]) / 2.0}]
            set before [expr {([lindex $supply $k-1] + [lindex $supply $k]) / 2.0}]
            set fraction [expr {$slope == $previous ? 0.0 : ($slope_limit - $previous) / ($slope - $previous)}]
            return [list [expr {$before + ($middle - $before) * $fraction}] [lindex $slopes 0]]
        }
        set previous $slope
    }
    measure::fail "the top tap never follows the supply down to [lindex $supply end] V"
}

# bw figures: 10 MHz, then 20 MHz above -3 dB or 5 MHz below, and the first crossing
proc pwl8::post_bw {folder netlist codes} {
    variable first_mhz
    set readings {}
    set frequency $first_mhz
    foreach static {1 0} {
        lassign [sine $folder $netlist $codes bw_[format %g $frequency]mhz [expr {$frequency * 1e6}] $static] \
            times vin isink start
        if {$static} {
            lassign [static $folder] staticX staticY
        }
        set reading [converter::rel_db $times $vin $isink $staticX $staticY [expr {$frequency * 1e6}] [lindex $times 0] 2]
        measure::figure rel_db_[format %g $frequency]mhz $reading
        lappend readings $frequency $reading
        set frequency [expr {$reading > -3.0 ? 2.0 * $first_mhz : $first_mhz / 2.0}]
    }
    lassign [converter::f3db $readings] value kind
    measure::figure f3db_mhz $value
    switch $kind {
        lower_bound {puts "f3db_mhz is a lower bound: the output is still above -3 dB at $value MHz"}
        upper_bound {puts "f3db_mhz is an upper bound: the output is already at or below -3 dB at $value MHz"}
    }
}

# hd3 figures: third harmonic and dynamic error of one 1 MHz sine
proc pwl8::post_hd3 {folder netlist codes} {
    variable dc_frequency
    variable longest_delay
    set frequency [expr {$dc_frequency * 1e6}]
    lassign [sine $folder $netlist $codes hd3 $frequency 1 [expr {$longest_delay + 10e-9}]] times vin isink start
    lassign [static $folder] staticX staticY
    set t0 $start
    measure::figure hd3_dbc [converter::hd3_dbc $times $isink $frequency $t0 2]
    set swing [expr {[measure::at $staticX $staticY 3.0] - [measure::at $staticX $staticY 0.3]}]
    if {$swing == 0} {
        measure::fail "the static transfer has no swing"
    }
    lassign [converter::dynamic_error $times $vin $isink $staticX $staticY $t0 [expr {$t0 + 2.0 / $frequency}] $longest_delay] \
        worst delay
    measure::figure dynamic_error_pct [expr {100.0 * $worst / abs($swing)}]
    measure::figure dynamic_delay_ns [expr {$delay * 1e9}]
}

# Run one bench
proc pwl8::main {bench} {
    global root
    if {$bench ni {dc bw hd3}} {
        measure::fail "usage: tclsh benches/pwl8.tcl dc|bw|hd3"
    }
    set folder [file normalize [setting DIR .]]
    set netlist [setting NETLIST]
    set process [setting PROCESS]
    set temp [setting TEMP]
    set params [kenseg::params::read [file join $root designs pwl8 pwl8.params] {segment}]
    set codes [codes $params $process $temp]
    puts "pwl8 $bench at $process, $temp C: tails, icut, ishift and iladder from the bench's stand-ins for the bias cell, at the tail codes of the parameter dict (no trim yet)"
    switch $bench {
        dc {
            set split [file join $folder pwl8_split.spice]
            set handle [open $split w]
            puts $handle [split_supply [slurp $netlist]]
            close $handle
            simulate $folder pwl8_dc [deck "pwl8 dc" $split $codes pwl8_dc.sp {}]
            post_dc $folder
        }
        bw {
            post_bw $folder $netlist $codes
        }
        hd3 {
            post_hd3 $folder $netlist $codes
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pwl8::main [lindex $argv 0]
}
