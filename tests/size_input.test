# Size refusals and bad input

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {devices equations targets params refdac size} {
    source [file join $root lib kenseg $part.tcl]
}

# Run the command and return its exit status and its output
proc kenseg_run {args} {
    set status [catch {exec tclsh [file join $::root bin kenseg] {*}$args 2>@1} output]
    return [list $status $output]
}

# refusals just past and just inside each limit
test size-r-past {r just below 3 at a guard code} -body {
    set reference [expr {2.99 * 2e-6 / [kenseg::size::scale 12]}]
    kenseg::size::check_r 3 ff -40 20 $reference 2e-6
} -result {segment 3 at ff -40 C: r is 2.99 at tail code 12 (trim code 20), below 3}
test size-r-inside {r just above 3 at the lowest guard code} -body {
    set reference [expr {3.01 * 2e-6 / [kenseg::size::scale 12]}]
    kenseg::size::check_r 3 ff -40 20 $reference 2e-6
} -result {}
test size-r-unreachable {codes past the DAC end are not checked} -body {
    set reference [expr {3.01 * 2e-6 / [kenseg::size::scale 0]}]
    kenseg::size::check_r 1 ff -40 4 $reference 2e-6
} -result {}
test size-margin-past {window margin just below 50 mV} -body {
    kenseg::size::check_margin 2 ss 125 0.0499
} -result {segment 2 at ss 125 C: window margin 49.9 mV, below 50 mV}
test size-margin-inside {window margin just above 50 mV} -body {
    kenseg::size::check_margin 2 ss 125 0.0501
} -result {}
test size-supply-past {supply just over its row} -body {
    kenseg::size::check_row "supply current" 600.1 600 uA "ss 125 C"
} -result {planned supply current 600.1 uA at ss 125 C exceeds its row of 600.0 uA}
test size-supply-inside {supply just inside its row} -body {
    kenseg::size::check_row "supply current" 599.9 600 uA "ss 125 C"
} -result {}
test size-area-past {area just over its row} -body {
    kenseg::size::check_row area 60001 60000 um2 "all conditions"
} -result {planned area 60001.0 um2 at all conditions exceeds its row of 60000.0 um2}
test size-area-inside {area just inside its row} -body {
    kenseg::size::check_row area 59999 60000 um2 "all conditions"
} -result {}

# refusals through the command
puts "size_input: sizing pwl8 at three area rows"
lassign [kenseg_run size -fn linear -area-max 1 -out build/size_dev/tests] status first
regexp {planned area (\S+) um2 at all conditions exceeds} $first -> planned
test size-command-area-past {the command refuses an area row 0.1 um2 under the planned area} -body {
    lassign [kenseg_run size -fn linear -area-max [expr {$planned - 0.1}] -out build/size_dev/tests] status text
    list $status [string match "*refused, planned area $planned um2 at all conditions exceeds*" $text]
} -result {1 1}
test size-command-area-inside {the command takes an area row 0.1 um2 over the planned area} -body {
    lassign [kenseg_run size -fn linear -area-max [expr {$planned + 0.1}] -out build/size_dev/tests] status text
    list [string match "*size: planned supply * uA, area * um2 (modules *, shifter cells *, allowances *)*" $text] \
        [string match "*refused, planned area*" $text]
} -result {1 0}
test size-command-area-none {without a placement study every segment is counted with the largest cells and a window refusal names its segment} -body {
    lassign [kenseg_run size -fn linear -area-max 1e6 -placement none -out build/size_dev/tests] status text
    list [string match "*the largest drawn shifter cells shin_* and shref_* counted for every segment, as no placement study is read*" $text] \
        [string match "*refused, planned area*" $text] [regexp {refused, segment \d+ at (tt|ss|ff) -?\d+ C} $text]
} -result {1 0 1}

test size-command-study {with the placement study, size refuses on the study's shifter supply and names no window} -body {
    lassign [kenseg_run size -fn linear -out build/size_dev/tests] status text
    list $status [string match "*refused, placement study, input shifters: *uA at ss and 125 C against 80 uA*" $text] \
        [regexp {refused, segment \d+ at (tt|ss|ff) -?\d+ C: window} $text]
} -result {1 1 0}
test size-command-study-missing {a placement file that does not exist fails} -body {
    lassign [kenseg_run size -fn linear -placement build/size_dev/no-such.placement -out build/size_dev/tests] status text
    list $status [string match "*placement: params file*no-such.placement does not exist*" $text]
} -result {1 1}

# bad input, each with a clear message and a non-zero exit
foreach {name arguments message} {
    missing-option {size -segments 8} {*missing option -fn*}
    unknown-option {size -fn linear -speed 3} {*unknown option -speed*}
    missing-value {size -fn} {*option -fn needs a value*}
    reversed-range {size -fn linear -vin 3.0:0.3} {*range 3.0:0.3 is reversed*}
    empty-range {size -fn linear -vin 1.0:1.0} {*range 1.0:1.0 is empty*}
    blank-range {size -fn linear -vin {}} {*must be LOW:HIGH*}
    zero-segments {size -fn linear -segments 0} {*-segments must be at least 1*}
    text-segments {size -fn linear -segments eight} {*-segments must be a whole number, got 'eight'*}
    text-vdd {size -fn linear -vdd high} {*-vdd must be a number, got 'high'*}
    unknown-function {size -fn sine} {*unknown function 'sine'*}
    outside-supply {size -fn linear -vin 0.3:3.6} {*outside the 0 to 3.3 V supply*}
    unknown-command {sizes -fn linear} {*unknown command 'sizes'*}
    not-built {trim -sample mc:17} {*trim is not built yet*}
    missing-params {show -params tests/cases/absent.params} {*does not exist*}
    garbled-params {show -params tests/cases/garbled.params} {*is not a Tcl dict*}
} {
    test size-input-$name "bad input: $name" -body {
        set here [pwd]
        cd $root
        lassign [kenseg_run {*}$arguments] status output
        cd $here
        list $status [string match $message $output] [string match "*internal error*" $output]
    } -result {1 1 0}
}

test size-help {help lists every command} -body {
    lassign [kenseg_run help] status output
    list $status [llength [lmap command {size show bench trim signoff} {
        expr {[string match "*kenseg $command*" $output] ? 1 : [continue]}
    }]]
} -result {0 5}

# area table
test size-areas-missing {a missing area table stops size with its name} -body {
    kenseg_run size -fn linear -draft -out build/size_dev/tests -areas build/size_dev/no-such.areas
} -match glob -result {1 {*size: areas: missing area table*no-such.areas*}}
test size-areas-garbled {an area that is no number stops size} -body {
    file mkdir [file join $root build size_dev]
    set path [file join $root build size_dev garbled.areas]
    set handle [open $path w]
    puts $handle "# areas\nmodule 6421.9\nshin_psf n/a\n"
    close $handle
    kenseg_run size -fn linear -draft -out build/size_dev/tests -areas $path
} -match glob -result {1 {*garbled.areas line 3 gives shin_psf the area 'n/a'*}}
test size-areas-lacking {a table without a cell that pwl8 uses stops size} -body {
    set handle [open [file join $root designs module module.areas]]
    set lines [lsearch -all -inline -not [split [read $handle] "\n"] shref_npl*]
    close $handle
    set path [file join $root build size_dev lacking.areas]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    set result [kenseg_run size -fn linear -draft -out build/size_dev/tests -areas $path]
    list [lindex $result 0] [string match "*lacking.areas has no area for shref_npl*" [lindex $result 1]] \
        [string match "*internal error*" [lindex $result 1]]
} -result {1 1 0}

# reference DAC samples
test size-samples-missing {a missing sample file stops size with its name} -body {
    kenseg_run size -fn linear -draft -out build/size_dev/tests -samples build/size_dev/no-such.samples
} -match glob -result {1 {*missing sample file*no-such.samples*}}
test size-samples-garbled {a garbled sample file stops size} -body {
    file mkdir [file join $root build size_dev]
    set path [file join $root build size_dev garbled.samples]
    set handle [open $path w]
    puts $handle "seed step_ua offset_mv\n1 4.0 1.0\n2 4.1 nan\n"
    close $handle
    kenseg_run size -fn linear -draft -out build/size_dev/tests -samples $path
} -match glob -result {1 {*holds 'nan'*}}
test size-level-sigma-row {the module level_sigma row holds the sigma that pwl8 sized its reference DAC for} -body {
    set sizing [kenseg::params::read [file join $root designs pwl8 pwl8.params] {refdac}]
    set handle [open [file join $root signoff module.toml]]
    set text [read $handle]
    close $handle
    regexp {name = "level_sigma"\s*\nfigure = "[^"]*"\s*\nmax = (\S+)} $text -> limit
    expr {$limit == [dict get $sizing refdac level_sigma_ua]}
} -result 1
