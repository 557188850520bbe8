# Placement choice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kenseg placement.tcl]

# margins and worst conditions
puts "placement: margins and worst conditions"
test placement-margin-lower {a reference near the low end is limited there} -body {
    lassign [kenseg::placement::margin 2.20 2.10 2.90] value end
    list [format %.3f $value] $end
} -result {0.100 {lower end}}
test placement-margin-upper {a reference near the high end is limited there} -body {
    lassign [kenseg::placement::margin 2.85 2.10 2.90] value end
    list [format %.3f $value] $end
} -result {0.050 {upper end}}
test placement-margin-garbled {a garbled reference fails} -body {
    kenseg::placement::margin 2.x 2.1 2.9
} -returnCodes error -match glob -result {*reference is '2.x'*}
test placement-margin-empty {an empty window fails} -body {
    kenseg::placement::margin 2.5 2.9 2.1
} -returnCodes error -match glob -result {*is empty*}
test placement-worst-first {the least margin wins when it comes first} -body {
    lrange [kenseg::placement::worst {a 2.15 b 2.5} {a {2.1 2.9} b {2.1 2.9}}] 0 1
} -result {0.04999999999999982 a}
test placement-worst-last {the least margin wins when it comes last} -body {
    lrange [kenseg::placement::worst {a 2.5 b 2.15} {a {2.1 2.9} b {2.1 2.9}}] 0 1
} -result {0.04999999999999982 b}
test placement-worst-missing {a condition without a shifted reference fails} -body {
    kenseg::placement::worst {a 2.5} {a {2.1 2.9} b {2.1 2.9}}
} -returnCodes error -match glob -result {*no shifted reference at b*}
test placement-worst-extra {a shifted reference without a window fails} -body {
    kenseg::placement::worst {a 2.5 c 2.5} {a {2.1 2.9}}
} -returnCodes error -match glob -result {*no window at c*}

# choice of kinds and groups
puts "placement: choice of kinds and groups"
set margins {1 {wide 0.08 single 0.20} 2 {wide 0.09 single 0.30} 3 {wide -0.1 single 0.12}}
test placement-choose-shared {two segments share the cheaper wide cell, the third takes its own} -body {
    set result [kenseg::placement::choose {1 2 3} $margins {wide {loads 2 supply 10} single {loads 1 supply 6}}]
    list [dict get $result groups] [dict get $result supply] [dict get $result unplaced]
} -result {{{wide {1 2}} {single 3}} 16.0 {}}
test placement-choose-single {three single cells win once the shared cell costs more than two of them} -body {
    set result [kenseg::placement::choose {1 2 3} $margins {wide {loads 2 supply 13} single {loads 1 supply 6}}]
    list [dict get $result groups] [dict get $result supply]
} -result {{{single 1} {single 2} {single 3}} 18.0}
test placement-choose-loads {a cell serves no more segments than its loads} -body {
    set result [kenseg::placement::choose {1 2 3} {1 {wide 0.1} 2 {wide 0.1} 3 {wide 0.1}} {wide {loads 2 supply 10}}]
    list [lmap group [dict get $result groups] {llength [lindex $group 1]}] [dict get $result supply]
} -result {{1 2} 20.0}
test placement-choose-edge {a margin just under 50 mV does not place, one just over does} -body {
    set result [kenseg::placement::choose {1 2} {1 {k 0.0499} 2 {k 0.0501}} {k {loads 1 supply 5}}]
    list [dict get $result groups] [dict get $result unplaced]
} -result {{{k 2}} 1}
test placement-choose-at-limit {a margin of exactly 50 mV places} -body {
    set result [kenseg::placement::choose {1} {1 {k 0.050}} {k {loads 1 supply 5}}]
    list [dict get $result groups] [dict get $result unplaced]
} -result {{{k 1}} {}}
test placement-choose-refused {a segment that no kind places is returned apart} -body {
    set result [kenseg::placement::choose {1 2 3} {1 {k 0.1} 2 {k -0.2} 3 {k 0.1}} {k {loads 2 supply 5}}]
    list [dict get $result groups] [dict get $result unplaced] [dict get $result supply]
} -result {{{k 1} {k 3}} 2 10.0}
test placement-choose-missing {a kind with no margin for a segment fails} -body {
    kenseg::placement::choose {1 2} {1 {k 0.1}} {k {loads 1 supply 5}}
} -returnCodes error -match glob -result {*segment 2 has no margin*}
test placement-choose-garbled {a garbled supply fails} -body {
    kenseg::placement::choose {1} {1 {k 0.1}} {k {loads 1 supply lots}}
} -returnCodes error -match glob -result {*supply of k is 'lots'*}

# inverse of a sweep
puts "placement: inverse of a sweep"
test placement-inverse {the tap that gives a level} -body {
    format %.3f [kenseg::placement::inverse {0 1 2 3} {1.2 2.2 3.2 3.3} 2.7]
} -result 1.500
test placement-inverse-slope {a level on a slope of 2 V per tap} -body {
    # 1 + (3.0 - 2.0) / (4.0 - 2.0) = 1.5
    format %.3f [kenseg::placement::inverse {0 1 2} {0.0 2.0 4.0} 3.0]
} -result 1.500
test placement-inverse-first {a level in the first interval of the sweep} -body {
    # 0 + (0.5 - 0.0) / (2.0 - 0.0) = 0.25
    format %.3f [kenseg::placement::inverse {0 1 2} {0.0 2.0 4.0} 0.5]
} -result 0.250
test placement-inverse-outside {a level the sweep never reaches fails} -body {
    kenseg::placement::inverse {0 1 2} {1 2 3} 3.5
} -returnCodes error -match glob -result {*never reaches*}

# the study as size reads it
source [file join $root lib kenseg params.tcl]
source [file join $root lib kenseg shifters.tcl]
source [file join $root lib kenseg devices.tcl]
source [file join $root lib kenseg equations.tcl]
source [file join $root lib kenseg targets.tcl]
source [file join $root lib kenseg refdac.tcl]
source [file join $root lib kenseg size.tcl]
proc study_file {text} {
    set path [file join $::root build tests study-[pid].placement]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set placed {kind psf group 1 tap 1.2 gain 1.0 margins {tt,27 80} margin_mv 80}
puts "placement: the study as size reads it"
test placement-study-covered {a study that places one segment and refuses the other is read} -body {
    set study [kenseg::size::study [study_file "placement {1 {$placed}}\nrefusals {{segment 2: no shifter kind places it}}\nsupply_ua 20\n"] 2]
    dict get $study supply_ua
} -result 20
test placement-study-uncovered {a segment neither placed nor refused fails} -body {
    kenseg::size::study [study_file "placement {1 {$placed}}\nrefusals {}\nsupply_ua 20\n"] 2
} -returnCodes error -match glob -result {*neither places nor refuses segment 2*}
test placement-study-extra {a segment past the count fails} -body {
    kenseg::size::study [study_file "placement {1 {$placed} 3 {$placed}}\nrefusals {}\nsupply_ua 20\n"] 1
} -returnCodes error -match glob -result {*places segment 3 of 1*}
test placement-study-key {a placed segment without its gain fails} -body {
    kenseg::size::study [study_file "placement {1 {kind psf group 1 tap 1.2 margins {} margin_mv 80}}\nrefusals {}\nsupply_ua 20\n"] 1
} -returnCodes error -match glob -result {*segment 1 * has no gain*}
test placement-study-garbled {a garbled study fails} -body {
    kenseg::size::study [study_file "placement \{1 \{unbalanced\n"] 1
} -returnCodes error -match glob -result {placement: *}
test placement-study-missing {a missing study fails} -body {
    kenseg::size::study [file join $root build tests no-such.placement] 1
} -returnCodes error -match glob -result {*does not exist*}
