# Netlists of the module and of a converter

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg params.tcl]
source [file join $root lib kenseg schematic.tcl]

proc slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Module variant and pair width of every width a converter uses, in segment order
proc variants {name} {
    global root
    set params [kenseg::params::read [file join $root designs $name $name.params] {segment}]
    set result [dict create]
    foreach segment [dict get $params segment] {
        set width [dict get $segment pair W]
        set variant [kenseg::schematic::variant $width]
        if {![dict exists $result $variant]} {
            dict set result $variant $width
        }
    }
    return $result
}

# Write the module at its own pair width, or a converter with a module variant for every width it uses
# The variants mode prints the variant names of a converter for the Makefile.
set usage "usage: tclsh tools/netlist.tcl module RAW OUT | tclsh tools/netlist.tcl NAME TOP RAW OUT | tclsh tools/netlist.tcl variants NAME"
if {[catch {
    switch [llength $argv] {
        2 {
            lassign $argv kind name
            if {$kind ne "variants"} {
                error $usage
            }
            puts [join [dict keys [variants $name]] "\n"]
        }
        3 {
            lassign $argv kind raw out
            if {$kind ne "module"} {
                error $usage
            }
            spill $out [kenseg::schematic::module_netlist [slurp $raw] [kenseg::schematic::module_width] module]
        }
        4 {
            lassign $argv name top raw out
            set text [slurp $top]
            dict for {variant width} [variants $name] {
                append text "\n" [kenseg::schematic::module_netlist [slurp $raw] $width $variant]
            }
            append text "\n" [slurp [file join $root cells shifters.spice]]
            spill $out $text
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr "netlist: $message"
    exit 1
}
