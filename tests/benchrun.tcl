# Bench runs on fixture cells

namespace eval benchrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Run a bench deck on a fixture cell with parameter overrides, then its post script
# Returns a dict of the figures printed, or raises an error whose text holds the log.
proc benchrun::run {bench fixture overrides {post {}}} {
    variable root
    set folder [file join $root build tests [clock clicks]-[incr ::benchrun::count]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle

    # build the deck: title, fixture, bench body, overrides last
    set source [open [file join $root benches $bench.sp]]
    set lines [lrange [split [read $source] "\n"] 1 end]
    close $source
    set body {}
    foreach line $lines {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend body $line
        }
    }
    set deck [open [file join $folder run.sp] w]
    puts $deck "* $bench on $fixture"
    puts $deck ".include [file join $root tests cases $fixture.spice]"
    puts $deck [join $body "\n"]
    foreach {name value} $overrides {
        puts $deck ".param $name=$value"
    }
    puts $deck ".end"
    close $deck

    # run ngspice, then the post script, in the run folder
    set log [exec_log $folder ngspice -b run.sp]
    if {[regexp -line {^(Error|.*error:).*$} $log line]} {
        error "ngspice: $line"
    }
    set figures [figures $log]
    if {$post ne {}} {
        set output [exec_log $folder tclsh [file join $root benches $post] .]
        set figures [dict merge $figures [figures $output]]
    }
    file delete -force $folder
    return $figures
}

# Run a program in a folder and return its output, failing on a non-zero exit
proc benchrun::exec_log {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "[lindex $args 0] failed: [string range $output end-400 end]"
    }
    return $output
}

# Collect the lines 'name = number'
proc benchrun::figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Compare within a relative or absolute tolerance
proc benchrun::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
