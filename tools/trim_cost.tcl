# Trim search cost on the extracted pwl8

set tools [file dirname [file normalize [info script]]]
source [file join [file dirname $tools] benches pwl8.tcl]

namespace eval trimcost {
    variable segments {1 2 3 4 5 6 7 8}
    variable low 0.3
    variable high 3.0
    variable sweep_step 0.02
    variable dense_step 0.002
    variable probe 0.1
    variable reference_lsb 1.6e-3

    # Stand-in search: probe codes either side of a centre, then settle on a solution
    # Codes are offsets from the dict's tail code and from a zero reference shift (in LSB).
    variable passes {
        coarse {centre {0 0} spread {8 10} solution {4 5}}
        fine {centre {4 5} spread {2 2} solution {3 4}}
    }

    # Quasi-static ramp: 1 V/ms with steps of at most 20 mV, and every code change ramped over
    # 10 us and held 20 us before the output is read, which is many times the settling of a segment.
    variable slew 1e3
    variable max_step 20e-6
    variable code_ramp 10e-6
    variable code_hold 20e-6

    variable ticks {}
    variable serial 0
}

# State with one segment at the dict's code plus offsets
proc trimcost::set_codes {state base segment offsets} {
    lassign $offsets tail shift
    set code [expr {[lindex $base $segment-1] + $tail}]
    if {$code < 0 || $code > 63} {
        measure::fail "segment $segment would need tail code $code, which the tail DAC cannot set"
    }
    dict set state tail [lreplace [dict get $state tail] $segment-1 $segment-1 $code]
    dict set state shift [lreplace [dict get $state shift] $segment-1 $segment-1 $shift]
    return $state
}

# Steps of the stand-in search, each a state and the inputs it must read
# The swing step and the final check read the whole range, every other step reads one segment at
# its centre plus and minus the probe offset. Segments run from the highest input down in each pass.
proc trimcost::plan {params base} {
    variable passes
    variable segments
    variable probe
    set centres {}
    foreach segment [dict get $params segment] {
        lappend centres [dict get $segment centre]
    }
    if {[llength $centres] != [llength $segments]} {
        measure::fail "the parameter dict has [llength $centres] segments, not [llength $segments]"
    }
    set start [dict create tail $base shift [lrepeat [llength $base] 0] segments $segments]
    set state $start
    set steps [list [dict create label swing state $start segment 0 pass start]]
    dict for {pass setting} $passes {
        foreach segment [lreverse $segments] {
            set centre [lindex $centres $segment-1]
            set middle [dict get $setting centre]
            set spread [dict get $setting spread]
            foreach sign {1 -1} index {1 2} {
                set offsets [lmap m $middle s $spread {expr {$m + $sign * $s}}]
                set state [set_codes $state $base $segment $offsets]
                lappend steps [dict create label "$pass $segment/$index" state $state segment $segment pass $pass \
                    setting $index from [expr {$centre - $probe}] to [expr {$centre + $probe}]]
            }
            set state [set_codes $state $base $segment [dict get $setting solution]]
        }
    }
    lappend steps [dict create label final state $state segment 0 pass final]
    return $steps
}

# CPU seconds of a process from its stat line, user and system
proc trimcost::cpu {process} {
    variable ticks
    if {$ticks eq {}} {
        set ticks [exec getconf CLK_TCK]
        if {![string is integer -strict $ticks] || $ticks <= 0} {
            measure::fail "getconf CLK_TCK gave '$ticks'"
        }
    }
    set path /proc/$process/stat
    if {[catch {open $path} handle]} {
        measure::fail "cannot read $path: $handle"
    }
    set line [read $handle]
    close $handle
    set fields [string range $line [expr {[string last ")" $line] + 2}] end]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        measure::fail "unparsed stat line of process $process"
    }
    expr {($user + $system) / double($ticks)}
}

# Start ngspice in pipe mode on a deck and wait until the deck is loaded
proc trimcost::open_session {folder name text} {
    kenseg::ngspice::prepare $folder $name $text
    set log [open [file join $folder $name.log] w]
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -p $name.sp 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    set session [dict create channel $channel process [pid $channel] log $log name $name \
        path [file join $folder $name.log]]
    foreach setting {num_threads=1 wr_singlescale wr_vecnames} {
        send $session "set $setting"
    }
    return $session
}

# Send one command and return its output, failing on any ngspice error
proc trimcost::send {session command {interrupt 0}} {
    variable serial
    set channel [dict get $session channel]
    set log [dict get $session log]
    set marker "trimcost [incr serial]"
    puts $channel $command
    puts $channel "echo $marker"
    flush $channel
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            close $log
            catch {close $channel}
            set cause [lindex [lsearch -all -inline -regexp $output {(Error|ERROR|Fatal)}] 0]
            measure::fail "ngspice exited during '$command' ($cause); see [dict get $session path]"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        lappend output $line
    }
    flush $log
    set bad [lsearch -all -inline -regexp $output {^\s*((Error|ERROR|Fatal)\M|error:)|Timestep too small|aborted|no such command|not parsed}]
    if {!$interrupt} {
        lappend bad {*}[lsearch -all -inline -regexp $output {interrupted}]
    }
    if {[llength $bad]} {
        measure::fail "ngspice failed on '$command': [lindex $bad 0]; see [dict get $session path]"
    }
    return $output
}

# Quit ngspice and keep its log
proc trimcost::close_session {session} {
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    set rest [read $channel]
    puts [dict get $session log] $rest
    close [dict get $session log]
    if {[catch {close $channel} message]} {
        measure::fail "ngspice ended badly: $message; see [dict get $session path]"
    }
}

# Extracted netlist with a source in series with every ladder tap at its reference follower
# Each tap drives the gate of the first follower of its reference shifter. That gate is moved to a
# net of its own, driven from the tap through a VCVS whose control is a new port shift<i>, so the
# testbench can move each reference by a set voltage as the reference DAC will.
proc trimcost::trim_netlist {text} {
    variable segments
    regsub -all {\n\+} $text " " text
    set out {}
    set inside 0
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+pwl8\s} $line]} {
            set inside 1
            append line [join [lmap segment $segments {string cat " shift" $segment}] ""]
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            foreach segment $segments {
                lappend out "Eshift$segment tap${segment}_trim tap$segment shift$segment vss 1"
            }
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s+\S+\s+(tap(\d+))\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_} $line -> tap segment]} {
            set line [lreplace $line 2 2 ${tap}_trim]
            dict incr found $segment
        }
        lappend out $line
    }
    foreach segment $segments {
        if {![dict exists $found $segment]} {
            measure::fail "no transistor gate sits on tap$segment inside pwl8"
        }
    }
    join $out "\n"
}

# Testbench with the tail codes and reference shifts on voltage sources
# Each tail reference reads its code from the node tcode<i>, so alter and PWL sources can step it.
proc trimcost::testbench {sources {input {}}} {
    variable segments
    set text [pwl8::body pwl8_tb.sp]
    set count [regsub -all {\{code(\d)\}} $text {v(tcode\1)} text]
    if {$count != [llength $segments]} {
        measure::fail "the testbench has $count tail codes in its tail sources, not [llength $segments]"
    }
    set ports [join [lmap segment $segments {string cat "shift" $segment}] " "]
    if {![regsub -line -nocase {^(Xdut\s.*\s)pwl8\s*$} $text "\\1$ports pwl8" text]} {
        measure::fail "the testbench has no Xdut line of pwl8"
    }
    if {$input ne {} && ![regsub -line -nocase {^Vin\s.*$} $text $input text]} {
        measure::fail "the testbench has no Vin line"
    }
    string cat $text "\n" [join $sources "\n"]
}

# Deck around the testbench, with only the input and the output saved
proc trimcost::deck {title netlist sources {input {}}} {
    join [list "* $title" ".include [pwl8::setting HEADER]" ".include $netlist" \
        [testbench $sources $input] ".save v(vin) i(vload)" ".end"] "\n"
}

# Constant sources at a state
proc trimcost::dc_sources {state} {
    variable reference_lsb
    set lines {}
    foreach code [dict get $state tail] shift [dict get $state shift] segment [dict get $state segments] {
        lappend lines "Vtcode$segment tcode$segment 0 dc $code"
        lappend lines "Vshift$segment shift$segment 0 dc [format %.6g [expr {$shift * $reference_lsb}]]"
    }
    return $lines
}

# Alter commands from one state to another
proc trimcost::alters {from to} {
    variable reference_lsb
    set commands {}
    foreach segment [dict get $to segments] old [dict get $from tail] new [dict get $to tail] \
        oldShift [dict get $from shift] newShift [dict get $to shift] {
        if {$old != $new} {
            lappend commands "alter vtcode$segment dc = $new"
        }
        if {$oldShift != $newShift} {
            lappend commands "alter vshift$segment dc = [format %.6g [expr {$newShift * $reference_lsb}]]"
        }
    }
    return $commands
}

# One dc sweep of the input from the low end, written to a table; returns its CPU
proc trimcost::sweep {session table top step} {
    variable low
    set before [cpu [dict get $session process]]
    send $session "dc vin $low [format %.4f $top] $step"
    send $session "let isink = -i(vload)"
    send $session "wrdata $table isink"
    set spent [expr {[cpu [dict get $session process]] - $before}]
    send $session "destroy all"
    return $spent
}

# Transfer of a sweep table, checked to reach its top
proc trimcost::transfer {path top} {
    set table [measure::read_table $path {v-sweep isink}]
    set vin [dict get $table v-sweep]
    if {abs([lindex $vin end] - $top) > 1e-6} {
        measure::fail "table $path ends at [lindex $vin end] V, not $top V"
    }
    list $vin [dict get $table isink]
}

# Hold samples against the reference sweeps at their state, keeping the largest differences
# The samples at the two probe states are also kept apart, because they are what a search step
# reads. Samples at the final state are also held against the dense sweep, because between the
# points of the 20 mV sweep a knee of the transfer reads off by up to a quarter of the step times
# the change of slope.
proc trimcost::compare {worstName states references state vin current} {
    upvar $worstName worst
    set name [reference_of $states $state]
    if {$name eq {}} {
        return
    }
    set held [list plain $name]
    if {[string match probe* $name]} {
        lappend held probe $name
    }
    if {$name eq "final"} {
        lappend held dense dense
    }
    foreach {kind reference} $held {
        lassign [dict get $references $reference] referenceX referenceY
        foreach x $vin y $current {
            set gap [expr {abs($y - [measure::at $referenceX $referenceY $x])}]
            if {![dict exists $worst $kind] || $gap > [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $gap $x]
            }
            dict incr worst ${kind}_count
        }
    }
}

# Model load: an empty deck, loaded and left
proc trimcost::load {folder netlist state} {
    set session [open_session $folder trimcost_load [deck "trimcost load" $netlist [dc_sources $state]]]
    set spent [cpu [dict get $session process]]
    close_session $session
    return $spent
}

# Plain 20 mV sweeps at the reference states, each a fresh analysis, and a dense one at the last
proc trimcost::references {folder netlist states} {
    variable high
    variable sweep_step
    variable dense_step
    set first [lindex [dict values $states] 0]
    set session [open_session $folder trimcost_reference [deck "trimcost reference" $netlist [dc_sources $first]]]
    set previous $first
    set transfers [dict create]
    set times {}
    dict for {name state} $states {
        foreach command [alters $previous $state] {
            send $session $command
        }
        set previous $state
        set spent [sweep $session reference_$name $high $sweep_step]
        lappend times $spent
        dict set transfers $name [transfer [file join $folder reference_$name] $high]
        puts [format "plain sweep at %s: %.1f s" $name $spent]
    }
    set spent [sweep $session reference_dense $high $dense_step]
    dict set transfers dense [transfer [file join $folder reference_dense] $high]
    puts [format "dense sweep at %s: %.1f s" [lindex [dict keys $states] end] $spent]
    close_session $session
    list $transfers $times
}

# Add to a sum kept in a dict
proc trimcost::add {name key value} {
    upvar $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# Whether two states set the same codes
proc trimcost::same {one other} {
    expr {[dict get $one tail] eq [dict get $other tail] && [dict get $one shift] eq [dict get $other shift]}
}

# Name of the reference state that a state equals, if any
proc trimcost::reference_of {states state} {
    dict for {name reference} $states {
        if {[same $reference $state]} {
            return $name
        }
    }
    return {}
}

# Sweeps method: alter the codes, then sweep the input from the low end to the top of the segment
proc trimcost::sweeps {folder netlist steps states references} {
    variable high
    variable sweep_step
    variable low
    set start [dict get [lindex $steps 0] state]
    set session [open_session $folder trimcost_sweeps [deck "trimcost sweeps" $netlist [dc_sources $start]]]
    set process [dict get $session process]
    set loaded [cpu $process]
    set previous $start
    set bySegment [dict create]
    set first {}
    set worst [dict create]
    set count 0
    foreach step $steps {
        set before [cpu $process]
        foreach command [alters $previous [dict get $step state]] {
            send $session $command
        }
        set previous [dict get $step state]
        if {[dict get $step segment]} {
            set top [expr {$low + $sweep_step * ceil(([dict get $step to] - $low) / $sweep_step - 1e-6)}]
            set top [expr {min($top, $high)}]
        } else {
            set top $high
        }
        set table sweep_[incr count]
        sweep $session $table $top $sweep_step
        set spent [expr {[cpu $process] - $before}]
        lassign [transfer [file join $folder $table] $top] vin current
        if {[dict get $step segment]} {
            measure::at $vin $current [dict get $step from]
            measure::at $vin $current [dict get $step to]
        }
        if {$first eq {}} {
            set first $spent
        }
        add bySegment [dict get $step segment] $spent
        puts [format "sweep %2d, %s: %.2f to %.2f V, %.1f s" $count [dict get $step label] $low $top $spent]
        compare worst $states $references [dict get $step state] $vin $current
    }
    set total [expr {[cpu $process] - $loaded}]
    close_session $session
    dict create first $first total $total segments $bySegment analyses $count worst $worst
}

# Knots of the quasi-static path that the steps of the search trace
# A knot is a time, an input and a state. Each interval ends in a knot and says what its samples
# read: a state along a ramp of the input, a state at the end of a hold only, or nothing while
# codes move. At a segment the first codes are read at the upper probe, the second at the upper
# probe, down to the lower one and there, and the first again at the lower probe, so the input
# crosses the range only once per pass.
proc trimcost::path {steps} {
    variable low
    variable high
    set time 0.0
    set input $low
    set state [dict get [lindex $steps 0] state]
    set knots [list [list $time $input $state]]
    set intervals {}
    set marks [list [list 1e-9 first]]
    foreach step $steps {
        set next [dict get $step state]
        if {![dict get $step segment]} {
            move $low $next
            move $high $next
            lappend marks [list $time [dict get $step label]]
        } elseif {[dict get $step setting] == 1} {
            set first $next
            move [dict get $step to] $next
        } else {
            move [dict get $step to] $next
            move [dict get $step from] $next
            move [dict get $step from] $first
            lappend marks [list $time [dict get $step pass] [dict get $step segment]]
        }
    }
    list $knots $intervals $marks
}

# Move the input and the codes of the path together, then hold where the codes changed
proc trimcost::move {target next} {
    variable slew
    variable code_ramp
    variable code_hold
    upvar time time input input state state knots knots intervals intervals
    set span [expr {abs($target - $input) / $slew}]
    set changed [expr {![same $next $state]}]
    if {$changed} {
        set span [expr {max($span, $code_ramp)}]
    }
    if {$span > 0} {
        set time [expr {$time + $span}]
        set input $target
        lappend knots [list $time $input $next]
        lappend intervals [list $time [expr {$changed ? {} : $next}] ramp]
    }
    set state $next
    if {$changed} {
        set time [expr {$time + $code_hold}]
        lappend knots [list $time $input $state]
        lappend intervals [list $time $state hold]
    }
}

# PWL sources of the path, four points a line
proc trimcost::path_sources {knots} {
    variable reference_lsb
    set columns [dict create "Vin vin 0" [lmap knot $knots {lindex $knot 1}]]
    foreach segment [dict get [lindex $knots 0 2] segments] {
        set index [expr {$segment - 1}]
        dict set columns "Vtcode$segment tcode$segment 0" [lmap knot $knots {
            lindex [dict get [lindex $knot 2] tail] $index
        }]
        dict set columns "Vshift$segment shift$segment 0" [lmap knot $knots {
            expr {[lindex [dict get [lindex $knot 2] shift] $index] * $reference_lsb}
        }]
    }
    set sources {}
    dict for {name values} $columns {
        set pairs [lmap knot $knots value $values {format "%.9g %.6g" [lindex $knot 0] $value}]
        set source "$name pwl("
        for {set k 0} {$k < [llength $pairs]} {incr k 4} {
            append source "\n+ " [join [lrange $pairs $k [expr {$k + 3}]] " "]
        }
        lappend sources "$source)"
    }
    return $sources
}

# Ramp method: one quasi-static transient that traces the whole search
# The analysis is stopped at the end of every group of steps to read the CPU, and resumed.
proc trimcost::ramp {folder netlist steps states references} {
    variable max_step
    lassign [path $steps] knots intervals marks
    set sources [path_sources $knots]
    set session [open_session $folder trimcost_ramp \
        [deck "trimcost ramp" $netlist [lrange $sources 1 end] [lindex $sources 0]]]
    set process [dict get $session process]
    set loaded [cpu $process]
    set stop [lindex $knots end 0]
    set previous $loaded
    set bySegment [dict create]
    set first {}

    # Run to each mark and read the CPU there
    foreach mark $marks {
        send $session "delete all"
        set last [expr {$mark eq [lindex $marks end]}]
        if {!$last} {
            send $session "stop when time > [format %.9g [expr {[lindex $mark 0] - 1e-9}]]"
        }
        if {$first eq {}} {
            send $session "tran [format %g $max_step] [format %.9g $stop] 0 [format %g $max_step]" 1
        } else {
            send $session resume [expr {!$last}]
        }
        set now [cpu $process]
        set spent [expr {$now - $previous}]
        set previous $now
        if {$first eq {}} {
            set first $spent
            puts [format "ramp operating point: %.1f s" $spent]
            continue
        }
        set segment [expr {[llength $mark] == 3 ? [lindex $mark 2] : 0}]
        add bySegment $segment $spent
        puts [format "ramp to the end of %s: %.1f s" [join [lrange $mark 1 end] " "] $spent]
    }
    send $session "let isink = -i(vload)"
    send $session "wrdata trimcost_ramp_wave v(vin) isink"
    set total [expr {[cpu $process] - $loaded}]
    close_session $session

    # Read the samples and check that the analysis reached its end
    set table [measure::read_table [file join $folder trimcost_ramp_wave] {time v(vin) isink}]
    set times [dict get $table time]
    if {abs([lindex $times end] - $stop) > 1e-9} {
        measure::fail "the ramp ends at [lindex $times end] s, not at $stop s"
    }

    # Hold every settled sample at a reference state against that reference
    set worst [dict create]
    set interval 0
    foreach time $times vin [dict get $table v(vin)] current [dict get $table isink] {
        while {$time > [lindex $intervals $interval 0] + 1e-12} {
            incr interval
        }
        lassign [lindex $intervals $interval] end state kind
        if {$state eq {} || ($kind eq "hold" && abs($time - $end) > 1e-12)} {
            continue
        }
        compare worst $states $references $state [list $vin] [list $current]
    }
    dict create first $first total $total segments $bySegment points [llength $times] worst $worst
}

# Print a method's figures and its CPU per segment
proc trimcost::report {method result swing} {
    variable segments
    set perSegment {}
    foreach segment [lreverse $segments] {
        if {![dict exists $result segments $segment]} {
            measure::fail "$method has no CPU for segment $segment"
        }
        lappend perSegment [dict get $result segments $segment]
    }
    puts "$method CPU per segment, 8 down to 1: [join [lmap value $perSegment {format %.1f $value}] {, }] s"
    measure::figure ${method}_first_s [dict get $result first]
    measure::figure ${method}_segment_s [expr {[tcl::mathop::+ {*}$perSegment] / [llength $perSegment]}]
    measure::figure ${method}_search_s [dict get $result total]

    # Print the differences from the plain sweeps, at the probe states alone, and from the dense sweep
    foreach kind {plain probe dense} least {100 10 100} {
        set count [expr {[dict exists $result worst ${kind}_count] ? [dict get $result worst ${kind}_count] : 0}]
        if {$count < $least} {
            measure::fail "$method has $count samples to hold against the $kind sweeps, fewer than $least"
        }
        lassign [dict get $result worst $kind] gap where
        set name [expr {$kind eq "plain" ? "${method}_error" : "${method}_${kind}_error"}]
        measure::figure ${name}_ua [expr {$gap * 1e6}]
        measure::figure ${name}_pct [expr {100.0 * $gap / $swing}]
        set against [dict get {plain "the plain sweeps" probe "the plain sweeps at the probe codes" dense "the dense sweep"} $kind]
        puts [format "%s differs most from %s at %.3f V input, over %d samples" $method $against $where $count]
    }
}

# Run the study at the condition that signoff gives
proc trimcost::main {} {
    global root
    variable low
    variable high
    set folder [file normalize [pwl8::setting DIR .]]
    set process [pwl8::setting PROCESS]
    set temp [pwl8::setting TEMP]
    set params [kenseg::params::read [file join $root designs pwl8 pwl8.params] {segment}]
    set base {}
    foreach line [split [pwl8::codes $params $process $temp] "\n"] {
        if {![regexp {^\.param code(\d+)=(\d+)$} $line -> segment code]} {
            measure::fail "unparsed tail code line '$line'"
        }
        lappend base $code
    }
    set steps [plan $params $base]
    puts "trim cost at $process, $temp C: [llength $steps] search steps, tail codes from the parameter dict ([join $base { }])"

    # Write the netlist with the reference stand-ins
    set netlist [file join $folder pwl8_trim.spice]
    set handle [open $netlist w]
    puts $handle [trim_netlist [pwl8::slurp [pwl8::setting NETLIST]]]
    close $handle

    # Pick the reference states: start, both codes of the first segment step, and final
    set states [dict create start [dict get [lindex $steps 0] state] \
        probe1 [dict get [lindex $steps 1] state] probe2 [dict get [lindex $steps 2] state] \
        final [dict get [lindex $steps end] state]]

    puts "loading an empty deck"
    measure::figure load_s [load $folder $netlist [dict get $states start]]

    puts "reference sweeps at [llength [dict keys $states]] states"
    lassign [references $folder $netlist $states] references times
    lassign [dict get $references start] vin current
    set swing [expr {[measure::at $vin $current $high] - [measure::at $vin $current $low]}]
    if {$swing <= 0} {
        measure::fail "the start transfer does not rise from $low to $high V"
    }
    measure::figure swing_ua [expr {$swing * 1e6}]
    measure::figure reference_first_s [lindex $times 0]
    measure::figure reference_sweep_s [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]

    puts "ramp method: one quasi-static transient through the whole search"
    set ramp [ramp $folder $netlist $steps $states $references]
    report ramp $ramp $swing
    measure::figure ramp_points [dict get $ramp points]

    puts "sweeps method: dc sweeps from $low V with alter between them"
    set sweeps [sweeps $folder $netlist $steps $states $references]
    report sweep $sweeps $swing
    measure::figure sweep_analyses [dict get $sweeps analyses]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trimcost::main
}
