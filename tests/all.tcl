# Kenseg test runner

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose {pass error} -testdir $here
if {[llength $argv]} {
    configure -file $argv
}

# run every suite in this interpreter, so one count covers all
foreach suite [lsort [glob -directory $here *.test]] {
    if {[llength $argv] && [file tail $suite] ni $argv} {
        continue
    }
    puts "suite [file tail $suite]"
    source $suite
}

# print the closing count that CI reads
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
cleanupTests
exit [expr {$failed > 0}]
