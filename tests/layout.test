# pwl8 layout generator

set root [file dirname [file dirname [file normalize [info script]]]]

# Draw a converter from a netlist and return the ports of the cell it writes, in index order
proc draw {netlist cell} {
    global root
    set saved [array get ::env]
    set ::env(PWL8_NETLIST) $netlist
    set ::env(PWL8_CELL) $cell
    set here [pwd]
    cd $root
    set status [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        layout/pwl8.tcl < /dev/null 2>@1} output]
    cd $here
    array unset ::env PWL8_*
    array set ::env $saved
    if {$status || ![regexp {pwl8 layout: (\d+) columns} $output -> columns]} {
        error "pwl8 layout failed: [string range $output end-400 end]"
    }
    set handle [open [file join $root build mag $cell.mag]]
    set lines [split [read $handle] "\n"]
    close $handle
    set ports {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {[regexp {^rlabel metal\d .* (\S+)$} [lindex $lines $k] -> net]
            && [regexp {^port (\d+) } [lindex $lines $k+1] -> index]} {
            lappend ports [list $index $net]
        }
    }
    list $columns [lmap entry [lsort -integer -index 0 $ports] {lindex $entry 1}]
}

puts "layout: the pwl8 generator on a two-segment converter"
test layout-two-columns {two segments give two columns and every port of the netlist, in its order} -body {
    draw [file join $root tests cases pwl8_two.spice] pwl8_two
} -result {2 {vin iout itail1 itail2 icut ishift iladder vdd vss}}
test layout-pwl8-ports {the drawn pwl8 labels every port of its schematic, in order} -body {
    set handle [open [file join $root build mag pwl8.mag]]
    set lines [split [read $handle] "\n"]
    close $handle
    set ports {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {[regexp {^rlabel metal\d .* (\S+)$} [lindex $lines $k] -> net] && [regexp {^port (\d+) } [lindex $lines $k+1] -> index]} {
            lappend ports [list $index $net]
        }
    }
    lmap entry [lsort -integer -index 0 $ports] {lindex $entry 1}
} -result {vin iout itail1 itail2 itail3 itail4 itail5 itail6 itail7 itail8 icut ishift iladder vdd vss}
test layout-no-module {a netlist without segment modules fails} -body {
    set path [file join $root build tests pwl8-empty-[pid].spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".subckt pwl8 vin iout vdd vss\n.ends"
    close $handle
    draw $path pwl8_empty
} -returnCodes error -match glob -result {*no segment modules*}
test layout-missing-cell {a netlist that names a cell with no layout fails} -body {
    set path [file join $root build tests pwl8-missing-[pid].spice]
    set handle [open $path w]
    puts $handle ".subckt pwl8 vin iout vdd vss\nxmod1 vinp1 vrefp1 iout itail1 icut_mod1 vdd vss vdd vss module_nothing\n.ends\n.subckt module_nothing vinp vrefp iout itail icut vdd_clamp vss_clamp vdd vss\n.ends"
    close $handle
    draw $path pwl8_missing
} -returnCodes error -match glob -result {*no layout build/mag/module_nothing.mag*}
