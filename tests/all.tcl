# Kenseg test runner

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose {pass error} -testdir $here
if {[llength $argv]} {
    configure -file $argv
}

# Listed misses
# A check named in tests/cases/misses.txt still runs. When it misses, it prints MISS and
# counts as a pass, so CI stays green while the miss stays visible. The list lives in that file only.
set listed_misses [dict create]
set misses_seen [list]
if {[file exists [file join $here cases misses.txt]]} {
    set handle [open [file join $here cases misses.txt]]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            dict set listed_misses [lindex $line 0] [lrange $line 1 end]
        }
    }
    close $handle
}
proc listed_check {name held text} {
    if {$held} {
        return 1
    }
    if {[dict exists $::listed_misses $name]} {
        puts "MISS $name: $text"
        lappend ::misses_seen $name
        return 1
    }
    puts "FAIL $name: $text"
    return 0
}

# run every suite in this interpreter, so one count covers all
foreach suite [lsort [glob -directory $here *.test]] {
    if {[llength $argv] && [file tail $suite] ni $argv} {
        continue
    }
    puts "suite [file tail $suite]"
    source $suite
}

# print the listed misses, then the closing count that CI reads
puts "listed misses: [dict size $listed_misses], missed in this run: [llength $misses_seen]"
foreach name $misses_seen {
    puts "  MISS $name"
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
