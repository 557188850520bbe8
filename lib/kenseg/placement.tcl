# Segment placement

namespace eval kenseg::placement {
    variable margin_min 0.050
}

# Check that a value is a finite number
proc kenseg::placement::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "placement: $what is '$value', not a number"
    }
    return $value
}

# Margin of a shifted reference inside a window, with the end that limits it
proc kenseg::placement::margin {reference low high} {
    number reference $reference
    number "window low end" $low
    number "window high end" $high
    if {$high <= $low} {
        error "placement: window $low to $high V is empty"
    }
    set below [expr {$reference - $low}]
    set above [expr {$high - $reference}]
    if {$below <= $above} {
        return [list $below "lower end"]
    }
    return [list $above "upper end"]
}

# Worst margin over every condition of the windows
# Both dicts are keyed by condition, and a condition missing from either is an error.
proc kenseg::placement::worst {shifted windows} {
    if {[dict size $windows] == 0} {
        error "placement: no window to place in"
    }
    foreach condition [dict keys $shifted] {
        if {![dict exists $windows $condition]} {
            error "placement: no window at $condition"
        }
    }
    set result {}
    dict for {condition window} $windows {
        if {![dict exists $shifted $condition]} {
            error "placement: no shifted reference at $condition"
        }
        lassign [margin [dict get $shifted $condition] {*}$window] value end
        if {$result eq {} || $value < [lindex $result 0]} {
            set result [list $value $condition $end]
        }
    }
    return $result
}

# Choose the input shifter of every segment
# margins holds, per segment index and kind, the worst margin of that kind. kinds holds each kind's
# loads and supply. Runs of neighbouring segments share one input cell of a kind that places every
# one of them, up to its loads, and the cover of least supply wins. Of equal covers, the one found first
# is kept, which puts a kind listed earlier and a shorter first group ahead.
# Segments that no kind places are returned apart.
proc kenseg::placement::choose {segments margins kinds} {
    variable margin_min
    set count [llength $segments]
    if {$count == 0} {
        error "placement: no segments"
    }
    dict for {kind entry} $kinds {
        foreach key {loads supply} {
            if {![dict exists $entry $key]} {
                error "placement: kind $kind has no $key"
            }
            number "$key of $kind" [dict get $entry $key]
        }
    }

    # Find which kinds place each segment
    set placers {}
    foreach segment $segments {
        set list {}
        dict for {kind entry} $kinds {
            if {![dict exists $margins $segment $kind]} {
                error "placement: segment $segment has no margin for kind $kind"
            }
            if {[number "margin of segment $segment" [dict get $margins $segment $kind]] >= $margin_min} {
                lappend list $kind
            }
        }
        lappend placers $list
    }

    # Cover the segments in order, least supply first
    set best [lrepeat [expr {$count + 1}] {}]
    lset best 0 [list 0.0 {}]
    for {set start 0} {$start < $count} {incr start} {
        set here [lindex $best $start]
        if {$here eq {}} {
            continue
        }
        lassign $here cost groups
        if {[llength [lindex $placers $start]] == 0} {
            set next [list $cost $groups]
            if {[lindex $best $start+1] eq {} || $cost < [lindex $best $start+1 0]} {
                lset best [expr {$start + 1}] $next
            }
            continue
        }
        foreach kind [lindex $placers $start] {
            set loads [dict get $kinds $kind loads]
            set members {}
            for {set end $start} {$end < $count && $end < $start + $loads} {incr end} {
                if {$kind ni [lindex $placers $end]} {
                    break
                }
                lappend members [lindex $segments $end]
                set total [expr {$cost + [dict get $kinds $kind supply]}]
                set stop [expr {$end + 1}]
                if {[lindex $best $stop] eq {} || $total < [lindex $best $stop 0] - 1e-12} {
                    lset best $stop [list $total [concat $groups [list [list $kind $members]]]]
                }
            }
        }
    }

    lassign [lindex $best $count] supply groups
    set unplaced {}
    foreach segment $segments list $placers {
        if {[llength $list] == 0} {
            lappend unplaced $segment
        }
    }
    return [dict create groups $groups supply $supply unplaced $unplaced]
}

# Input of a monotonic sweep at which its output reaches a level
proc kenseg::placement::inverse {xs ys level} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set y0 [lindex $ys $k-1]
        set y1 [lindex $ys $k]
        if {($level - $y0) * ($level - $y1) <= 0 && $y1 != $y0} {
            set x0 [lindex $xs $k-1]
            set x1 [lindex $xs $k]
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
        }
    }
    error "placement: the sweep never reaches $level V"
}
