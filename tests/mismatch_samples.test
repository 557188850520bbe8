# Module mismatch samples collector

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools mismatch_samples.tcl]

# Make a run folder with one entry per sample: seed, offset_mv line, step_ua line
proc run_folder {samples} {
    set folder [file join $::root build tests mismatch-[pid]-[incr ::folder_count]]
    file delete -force $folder
    foreach {seed offset step} $samples {
        set run [file join $folder tt_sample_$seed]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        if {$offset ne {}} {
            puts $handle "offset_mv           = $offset"
        }
        close $handle
        set handle [open [file join $run post.log] w]
        if {$step ne {}} {
            puts $handle "step_ua = $step"
        }
        close $handle
    }
    return $folder
}

test mismatch-samples-collect {seeds in numeric order with step and offset} -body {
    collect [run_folder {10 -1.5e+00 4.1 2 3.25e+00 3.9}]
} -result {{seed step_ua offset_mv} {2 3.90000 3.2500} {10 4.10000 -1.5000}}
test mismatch-samples-no-step {a run without its step fails} -body {
    collect [run_folder {1 1.0 4.0 2 2.0 {}}]
} -returnCodes error -match glob -result {*tt_sample_2 has no number for step_ua*}
test mismatch-samples-garbled {a garbled offset fails} -body {
    collect [run_folder {1 nan 4.0}]
} -returnCodes error -match glob -result {*has no number for offset_mv*}
test mismatch-samples-empty {a folder without samples fails} -body {
    set folder [file join $root build tests mismatch-empty-[pid]]
    file mkdir $folder
    collect $folder
} -returnCodes error -match glob -result {*no tt_sample_* runs*}
