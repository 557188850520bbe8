# Shifter cell schematics

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg shifters.tcl]

# Write the netlist, to cells/shifters.spice unless another path is given
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tools/shifter_cells.tcl ?OUTPUT?"
    exit 1
}
set output [expr {[llength $argv] ? [lindex $argv 0] : [file join $root cells shifters.spice]}]
set text [kenseg::shifters::netlist]
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "shifter_cells: wrote [llength [kenseg::shifters::names]] kinds to $output"
