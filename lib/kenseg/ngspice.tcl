# ngspice batch runs

namespace eval kenseg::ngspice {}

# Write a deck into its folder with the start-up file, one thread and the kit's compatibility mode
# A run under signoff already has that file from SPICE_USERINIT_DIR, so none is written then.
proc kenseg::ngspice::prepare {folder name text} {
    global env
    file mkdir $folder
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $handle
    }
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle
}

# Run a deck in batch mode in its own folder and return the log
proc kenseg::ngspice::batch {folder name text} {
    prepare $folder $name $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [string range $log end-400 end]"
    }
    return $log
}
