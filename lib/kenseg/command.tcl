# Command line

namespace eval kenseg::command {
    # name default kind text, a default of {} marks a required option
    variable commands {
        size {
            {fn {} function "target function: linear, arctan or exponential"}
            {vin 0.3:3.0 range "input range in V, LOW:HIGH"}
            {segments 8 count "number of segments"}
            {vdd 3.3 number "supply in V"}
            {icut auto number "cutoff current in uA, auto gives 16 uA over the segment count"}
            {r auto number "Itail over Icut at tt, 27 C and the middle tail code, auto takes the lowest that holds the r rule"}
            {name auto word "configuration name, auto gives pwl, atan or exp and the segment count"}
            {out designs path "folder that receives NAME/NAME.params"}
            {supply-max 600 number "supply row in uA"}
            {area-max 60000 number "area row in um2"}
            {samples designs/module/mod_level.samples path "module mismatch samples that size the reference DAC"}
            {areas designs/module/module.areas path "drawn cell areas from the module sign-off, summed into the planned area"}
            {placement auto path "placement study result, auto takes designs/NAME/NAME.placement where it exists, none the square-law window"}
            {draft no flag "write the params file with its refusals and exit 0"}
        }
        show {
            {params {} path "params file to read and summarise"}
        }
        bench {
            {cell module word "cell to run"}
            {corner tt word "tt, ss or ff"}
            {temp 27 number "temperature in C"}
            {engine cace word "cace or ngspice"}
        }
        trim {
            {sample {} word "Monte Carlo sample, mc:N"}
        }
        signoff {
            {view pex word "view to sign off"}
        }
    }
    variable built {size show}
}

# Raise an error that the command prints without a trace
proc kenseg::command::fail {text} {
    return -code error -errorcode KENSEG $text
}

# Print every command with its options
proc kenseg::command::help {} {
    variable commands
    variable built
    puts "usage: kenseg COMMAND -OPTION VALUE ..."
    puts ""
    dict for {name options} $commands {
        puts "kenseg $name[expr {$name in $built ? {} : {   (not built yet)}}]"
        foreach option $options {
            lassign $option option default kind text
            set shown [expr {$default eq {} ? "required" : "default $default"}]
            if {$kind eq "flag"} {
                set shown flag
            }
            puts [format "    -%-12s %s (%s)" $option $text $shown]
        }
    }
    puts "kenseg help"
    puts "    lists the commands and their options"
}

# Parse options against a command's table
proc kenseg::command::parse {name arguments} {
    variable commands
    set table [dict get $commands $name]
    set values [dict create]
    set kinds [dict create]
    foreach option $table {
        lassign $option option default kind
        dict set kinds $option $kind
        if {$kind eq "flag"} {
            dict set values $option 0
        } elseif {$kind eq "range" && $default ne {}} {
            dict set values $option [check $name $option $kind $default]
        } elseif {$default ne {}} {
            dict set values $option $default
        }
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            fail "$name: unexpected argument '$word', options start with -"
        }
        set option [string range $word 1 end]
        if {![dict exists $kinds $option]} {
            fail "$name: unknown option $word (kenseg help lists the options)"
        }
        if {[dict get $kinds $option] eq "flag"} {
            dict set values $option 1
            continue
        }
        if {![llength $arguments]} {
            fail "$name: option $word needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $option [check $name $option [dict get $kinds $option] $value]
    }
    foreach option $table {
        set option [lindex $option 0]
        if {![dict exists $values $option]} {
            fail "$name: missing option -$option"
        }
    }
    return $values
}

# Check one value against its kind
proc kenseg::command::check {name option kind value} {
    switch -- $kind {
        number {
            if {$value eq "auto"} {
                return $value
            }
            if {![string is double -strict $value]} {
                fail "$name: -$option must be a number, got '$value'"
            }
            if {$value <= 0} {
                fail "$name: -$option must be above zero, got $value"
            }
        }
        count {
            if {![string is integer -strict $value]} {
                fail "$name: -$option must be a whole number, got '$value'"
            }
            if {$value < 1} {
                fail "$name: -$option must be at least 1, got $value"
            }
        }
        range {
            set parts [split $value :]
            if {[string trim $value] eq "" || [llength $parts] != 2} {
                fail "$name: -$option must be LOW:HIGH in V, got '$value'"
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    fail "$name: -$option must be LOW:HIGH in V, got '$value'"
                }
            }
            lassign $parts low high
            if {$low > $high} {
                fail "$name: -$option range $value is reversed"
            }
            if {$low == $high} {
                fail "$name: -$option range $value is empty"
            }
            return [list [expr {double($low)}] [expr {double($high)}]]
        }
        function {
            if {$value ni $kenseg::target::names} {
                fail "$name: unknown function '$value', expected one of: [join $kenseg::target::names {, }]"
            }
        }
        word {
            if {![regexp {^[A-Za-z0-9_:.-]+$} $value]} {
                fail "$name: -$option must be a plain word, got '$value'"
            }
        }
    }
    return $value
}

# Size a configuration and write its params file
proc kenseg::command::size {root arguments} {
    set values [parse size $arguments]
    lassign [dict get $values vin] low high
    set vdd [dict get $values vdd]
    if {$low < 0 || $high > $vdd} {
        fail "size: -vin [join [dict get $values vin] :] lies outside the 0 to $vdd V supply"
    }
    set count [dict get $values segments]
    set icut [dict get $values icut]
    set icut [expr {$icut eq "auto" ? 16e-6 / $count : $icut * 1e-6}]
    set name [dict get $values name]
    if {$name eq "auto"} {
        set prefix [dict get {linear pwl arctan atan exponential exp} [dict get $values fn]]
        set name $prefix$count
    }
    set samples [dict get $values samples]
    if {[file pathtype $samples] eq "relative"} {
        set samples [file join $root $samples]
    }
    set areas [dict get $values areas]
    if {[file pathtype $areas] eq "relative"} {
        set areas [file join $root $areas]
    }
    set placement [dict get $values placement]
    if {$placement eq "none"} {
        set placement {}
    } elseif {$placement eq "auto"} {
        set placement [file join $root designs $name $name.placement]
        if {![file exists $placement]} {
            set placement {}
        }
    } elseif {[file pathtype $placement] eq "relative"} {
        set placement [file join $root $placement]
    }
    set options [dict create name $name fn [dict get $values fn] vin [list $low $high] segments $count \
        vdd $vdd icut $icut r [dict get $values r] samples $samples areas $areas placement $placement \
        supply_max [dict get $values supply-max] area_max [dict get $values area-max]]
    if {[catch {kenseg::size::run $options} sizing]} {
        if {[string match "refdac: *" $sizing] || [string match "placement: *" $sizing]
                || [string match "areas: *" $sizing]} {
            fail "size: $sizing"
        }
        return -code error $sizing
    }

    # Refuse, or write the dict
    set refusals [dict get $sizing refusals]
    foreach refusal $refusals {
        puts "size: refused, $refusal"
    }
    if {[llength $refusals] && ![dict get $values draft]} {
        fail "size: [llength $refusals] refusals, nothing written"
    }
    set folder [dict get $values out]
    if {[file pathtype $folder] eq "relative"} {
        set folder [file join $root $folder]
    }
    set file [file join $folder $name $name.params]
    set generator "kenseg size [join $arguments { }]"
    kenseg::params::write $file $generator $sizing
    puts "size: wrote $file"
    return 0
}

# Summarise a params file
proc kenseg::command::show {root arguments} {
    set values [parse show $arguments]
    if {[catch {kenseg::params::read [dict get $values params] {name function segments segment}} sizing]} {
        fail "show: $sizing"
    }
    puts "[dict get $sizing name]: [dict get $sizing function], [dict get $sizing segments] segments"
    foreach segment [dict get $sizing segment] {
        puts [format "  %2d  centre %s V  gm %s uA/V  followers %s  worst margin %s mV" \
            [dict get $segment index] [dict get $segment centre] [dict get $segment gm_uav] \
            [join [dict get $segment followers] +] [dict get $segment worst_margin_mv]]
    }
    puts "  refusals: [llength [dict get $sizing refusals]]"
    return 0
}

# Dispatch
proc kenseg::command::main {root arguments} {
    variable commands
    variable built
    set arguments [lassign $arguments name]
    if {$name eq "" || $name in {help -help --help -h}} {
        help
        return [expr {$name eq "" ? 1 : 0}]
    }
    if {![dict exists $commands $name]} {
        fail "unknown command '$name' (kenseg help lists the commands)"
    }
    if {$name ni $built} {
        fail "$name is not built yet"
    }
    return [$name $root $arguments]
}
