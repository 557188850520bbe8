# pwl8 area, gate area and wiring capacitance

namespace eval report {
    variable scale 200.0
}

proc report::fail {message} {
    error "layout_report: $message"
}

proc report::slurp {path} {
    if {![file readable $path]} {
        fail "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Instances of a .mag file with their boxes in um, and the box of everything in it
proc report::instances {path} {
    variable scale
    set lines [split [slurp $path] "\n"]
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        fail "$path is not at magscale 1 2"
    }
    set result {}
    set all {}
    set name {}
    set section {}
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> section
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell name]} {
            set transform {}
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
        } elseif {$name ne {} && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {[llength $transform] != 6} {
                fail "instance $name of $path has no transform"
            }
            lassign $transform a b c d e f
            set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
            set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
            set box [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$value / $scale}}]
            lappend result $name $box
            lappend all $box
            set name {}
        } elseif {$section ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend all [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / $scale}}]
        }
    }
    if {[llength $result] == 0} {
        fail "$path places no cell"
    }
    list $result [bounds $all]
}

# Smallest box around a list of boxes
proc report::bounds {boxes} {
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    list $x1 $y1 $x2 $y2
}

proc report::area {box} {
    lassign $box x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

# Area of the whole cell, of its segment columns (the box of each column's cells), of its bottom row
# of bias, ladder and filter cells, and the rest, which is routing and spacing
proc report::areas {path} {
    lassign [instances $path] placed whole
    set columns [dict create]
    set bottom 0.0
    dict for {name box} $placed {
        if {[regexp {^x(mod|in|ref)(\d+)$} $name -> kind index]} {
            if {$kind eq "in"} {
                continue
            }
            dict lappend columns $index $box
        } else {
            set bottom [expr {$bottom + [area $box]}]
        }
    }
    # An input cell stands in the column of its group's first segment, inside that column's box
    dict for {name box} $placed {
        if {[regexp {^xin\d+$} $name]} {
            set host {}
            dict for {index boxes} $columns {
                lassign [bounds $boxes] x1 y1 x2 y2
                if {[lindex $box 0] >= $x1 - 5.0 && [lindex $box 0] <= $x2} {
                    set host $index
                }
            }
            if {$host eq {}} {
                fail "input cell $name stands in no column"
            }
            dict lappend columns $host $box
        }
    }
    set column_area 0.0
    dict for {index boxes} $columns {
        set column_area [expr {$column_area + [area [bounds $boxes]]}]
    }
    set total [area $whole]
    dict create total $total columns $column_area bottom $bottom routing [expr {$total - $column_area - $bottom}]
}

# Gate area of the transistors of an extracted netlist, dummies included, in um2
proc report::gate_area {path} {
    set total 0.0
    set count 0
    foreach line [split [slurp $path] "\n"] {
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet_\S+\s} $line]} {
            if {![regexp {\mw=([0-9.eE+-]+)} $line -> w] || ![regexp {\ml=([0-9.eE+-]+)} $line -> l]
                || ![string is double -strict $w] || ![string is double -strict $l]} {
                fail "a transistor of $path has no w and l: [string range $line 0 80]"
            }
            set total [expr {$total + $w * $l}]
            incr count
        }
    }
    if {$count == 0} {
        fail "$path holds no transistor"
    }
    return $total
}

# Wiring capacitance on each of some nets, from the Cw elements of an extracted netlist, in fF
proc report::wiring {path nets} {
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    set found [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {![string is double -strict $value]} {
                fail "capacitor of $path holds '$value'"
            }
            foreach net [lsort -unique [list $a $b]] {
                if {[dict exists $sums $net]} {
                    dict set sums $net [expr {[dict get $sums $net] + $value * 1e15}]
                    dict set found $net 1
                }
            }
        }
    }
    foreach net $nets {
        if {![dict exists $found $net]} {
            fail "$path has no wiring capacitance on $net"
        }
    }
    return $sums
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/layout_report.tcl MAG NETLIST ?NET ...?"
        exit 2
    }
    lassign $argv mag netlist
    if {[catch {
        set areas [report::areas $mag]
        set gate [report::gate_area $netlist]
        set caps [report::wiring $netlist [lrange $argv 2 end]]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {part value} $areas {
        puts [format "area_%s_um2 = %.0f" $part $value]
    }
    puts [format "gate_area_um2 = %.1f" $gate]
    puts [format "gate_share_pct = %.2f" [expr {100.0 * $gate / [dict get $areas total]}]]
    dict for {net value} $caps {
        puts [format "wiring_%s_ff = %.1f" $net $value]
    }
}
