# ngspice batch runs

namespace eval kenseg::ngspice {}

# Run a deck in batch mode in its own folder and return the log
# The start-up file sets one thread and the kit's compatibility mode, which its models need.
proc kenseg::ngspice::batch {folder name text} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [string range $log end-400 end]"
    }
    return $log
}
