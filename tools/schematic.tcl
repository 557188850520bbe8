# Converter schematic and symbol

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg params.tcl]
source [file join $root lib kenseg schematic.tcl]

# Write xschem/NAME.sch and xschem/NAME.sym from the parameter dict and the placement study
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/schematic.tcl NAME"
    exit 2
}
set name [lindex $argv 0]
set generator "tclsh tools/schematic.tcl $name"
if {[catch {
    set params [kenseg::params::read [file join $root designs $name $name.params] {segment}]
    set placement [kenseg::params::read [file join $root designs $name $name.placement] {placement}]
    set schematic [kenseg::schematic::converter $name $params $placement $generator]
    set symbol [kenseg::schematic::converter_symbol [llength [dict get $params segment]] $generator]
} message]} {
    puts stderr "schematic: $message"
    exit 1
}
foreach {suffix text} [list sch $schematic sym $symbol] {
    set path [file join $root xschem $name.$suffix]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "schematic: wrote xschem/$name.$suffix"
}
