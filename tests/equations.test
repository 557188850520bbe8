# Module equations against hand figures and ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {devices equations targets params refdac size} {
    source [file join $root lib kenseg $part.tcl]
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# close_to holds figures below 1 to an absolute tolerance, which cannot see a change in a current.
proc near_ratio {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# hand figures
test equations-gm {device gm at its current} -body {
    close_to [kenseg::eq::gm 2.5e-5 5e-6] 2.2360680e-5 1e-6
} -result 1
test equations-slope {segment slope is half the device gm at Itail/2} -body {
    close_to [kenseg::eq::slope 2.5e-5 10e-6] 1.1180340e-5 1e-6
} -result 1
test equations-vmin-tail-wide {Vmin with beta1 above beta2} -body {
    close_to [kenseg::eq::vmin 10e-6 8e-5 2e-5 0.9] 1.7535534 1e-6
} -result 1
test equations-vmin-pair-wide {Vmin with beta2 above beta1} -body {
    close_to [kenseg::eq::vmin 10e-6 2e-5 8e-5 0.9] 1.8571068 1e-6
} -result 1
test equations-vmin-vss {Vmin rides on vss} -body {
    close_to [kenseg::eq::vmin 10e-6 8e-5 2e-5 0.9 0.5] 2.2535534 1e-6
} -result 1
test equations-vmax {Vmax subtracts the load root term} -body {
    close_to [kenseg::eq::vmax 10e-6 4e-5 -1.0 1.2 3.3] 3.1464466 1e-6
} -result 1
test equations-max-tail-trim {largest tail from the trim range} -body {
    close_to [kenseg::eq::max_tail_trim 10e-6 3.5e-6] 13.5e-6 1e-6
} -result 1
test equations-max-tail-window {largest tail inverts Vmin, both orders} -body {
    list [close_to [kenseg::eq::max_tail_window 1.7535534 8e-5 2e-5 0.9] 10e-6 1e-5] \
        [close_to [kenseg::eq::max_tail_window 1.8571068 2e-5 8e-5 0.9] 10e-6 1e-5] \
        [kenseg::eq::max_tail_window 0.8 8e-5 2e-5 0.9]
} -result {1 1 0.0}
test equations-max-tail-window-tail-wide {largest tail by hand, beta1 above beta2} -body {
    # root terms 50 and 100, (0.3 / 150)^2
    near_ratio [kenseg::eq::max_tail_window 1.2 4e-4 5e-5 0.9] 4e-6 1e-9
} -result 1
test equations-max-tail-window-pair-wide {largest tail by hand, beta2 above beta1} -body {
    # root terms 100 and 50, (0.3 / 150)^2
    near_ratio [kenseg::eq::max_tail_window 1.2 1e-4 2e-4 0.9] 4e-6 1e-9
} -result 1
test equations-threshold {body effect} -body {
    close_to [kenseg::eq::threshold 0.8 0.75 0.8 1.0] 1.1354102 1e-6
} -result 1
test equations-psf {pfet follower shift} -body {
    close_to [kenseg::eq::psf_shift -1.0 1e-4 4e-6] 1.2 1e-9
} -result 1
test equations-nsf-flat {nfet follower shift without body effect} -body {
    close_to [kenseg::eq::nsf_shift 2.5 0.8 0.0 0.8 1e-4 4e-6] 1.0 1e-9
} -result 1
test equations-nsf-body {nfet follower shift holds its own body bias} -body {
    set shift [kenseg::eq::nsf_shift 2.5 0.8 0.7 0.8 1e-4 4e-6]
    close_to $shift [expr {[kenseg::eq::threshold 0.8 0.7 0.8 [expr {2.5 - $shift}]] + 0.2}] 1e-6
} -result 1
test equations-follower-gain {gain with body transconductance} -body {
    list [close_to [kenseg::eq::follower_gain 1.0 0.25] 0.8] \
        [close_to [kenseg::eq::gmb_share 0.8 0.8 0.8] [expr {0.8 / (2 * sqrt(1.6))}]]
} -result {1 1}
test equations-gmb-share-floor {body bias below zero counts as zero} -body {
    # 0.8 / (2 sqrt(0.64)) is 0.5, then 0.8 / (2 sqrt(1.0))
    list [near_ratio [kenseg::eq::gmb_share 0.8 0.64 0.0] 0.5 1e-9] \
        [near_ratio [kenseg::eq::gmb_share 0.8 0.64 -0.3] 0.5 1e-9] \
        [near_ratio [kenseg::eq::gmb_share 0.8 0.64 0.36] 0.4 1e-9]
} -result {1 1 1}
test equations-error {error current of the paper's 18-module tolerances} -body {
    close_to [kenseg::eq::error_current 100e-9 0.4e-6 30e-6 4e-6] 153.3333e-9 1e-6
} -result 1
test equations-thd {relative error over the swing} -body {
    close_to [kenseg::eq::thd 0.16e-6 16e-6 -16e-6] 0.005
} -result 1

# ngspice operating points of the drawn devices at tt, 27 C
# One process runs every point. The pair source and the Vmax loop are set in the deck,
# so the figures below are read at the same bias as the equations.
proc operating_points {root} {
    set folder [file join $root build tests equations-[pid]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set n sky130_fd_pr__nfet_g5v0d10v5
    set p sky130_fd_pr__pfet_g5v0d10v5
    set handle [open [file join $folder op.sp] w]
    puts $handle "* equations operating points
.lib $lib tt
Vdd vdd 0 3.3
Ith vdd gtail 10u
Xtail gtail gtail 0 0 $n W=2 L=4 nf=1 m=4
Iph vdd gp 5u
Vps sp 0 0.3
Xpair gp gp sp 0 $n W=2.7 L=4 nf=2
Ild gl 0 5u
Xload gl gl vdd vdd $p W=4 L=2 nf=1
Ipx vdd gx 5u
Vpx sx 0 1.9
Xpx gx gx sx 0 $n W=2.7 L=4 nf=2
Vpin pin 0 1.0
Ipsf vdd pout 2u
Xpsf 0 pin pout pout $p W=4 L=1 nf=1
Vnin nin 0 2.5
Insf nout 0 2u
Xnsf vdd nin nout 0 $n W=4 L=1 nf=1
.control
op
let vth1 = @m.xtail.m${n}\[vth\]
let vov1 = v(gtail) - vth1
set vov1 = \"\$&vov1\"
alter vps dc = \$vov1
op
let vmin = \$vov1 + v(gp) - v(sp)
let vsg3 = 3.3 - v(gl)
set vsg3 = \"\$&vsg3\"
let psf = v(pout) - v(pin)
let nsf = v(nin) - v(nout)
echo \"point vov1 \$vov1\"
echo \"point vmin \$&vmin\"
echo \"point psf \$&psf\"
echo \"point nsf \$&nsf\"
set vs = 1.9
repeat 8
  alter vpx dc = \$vs
  op
  let vth2 = @m.xpx.m${n}\[vth\]
  let vmax = 3.3 - \$vsg3 + vth2
  let vs = vmax - (v(gx) - v(sx))
  set vs = \"\$&vs\"
  set vmax = \"\$&vmax\"
end
echo \"point vmax \$vmax\"
echo \"point vsmax \$vs\"
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set points [dict create]
    foreach line [split $log "\n"] {
        if {[lindex $line 0] eq "point"} {
            dict set points [lindex $line 1] [lindex $line 2]
        }
    }
    file delete -force $folder
    return $points
}

puts "equations: running ngspice operating points at tt, 27 C"
set points [operating_points $root]
set tail [kenseg::size::device tt 27 tail]
set pair [kenseg::size::device tt 27 pair]
set load [kenseg::size::device tt 27 load]
set beta1 [expr {4 * [dict get $tail beta]}]
set beta2 [dict get $pair beta]

proc within {name value reference} {
    set error [expr {100.0 * abs($value - $reference) / abs($reference)}]
    puts [format "  %s: equation %.4f V, ngspice %.4f V, %.2f%%" $name $value $reference $error]
    expr {$error <= 1.0}
}

test equations-vmin-ngspice {Vmin within 1% of the operating point} -body {
    set source [expr {sqrt(10e-6 / $beta1)}]
    set vt2 [kenseg::eq::threshold [dict get $pair vt0] [dict get $pair gamma] $kenseg::phi $source]
    within vmin [kenseg::eq::vmin 10e-6 $beta1 $beta2 $vt2] [dict get $points vmin]
} -result 1
test equations-vmax-ngspice {Vmax within 1% of the operating point} -body {
    lassign [kenseg::size::window 10e-6 $beta2 3.3 tt 27] low high
    within vmax $high [dict get $points vmax]
} -result 1
test equations-psf-ngspice {pfet follower shift within 1% of the operating point} -body {
    set entry [kenseg::size::device tt 27 psf]
    within psf [kenseg::eq::psf_shift [dict get $entry vt0] [dict get $entry beta] 2e-6] [dict get $points psf]
} -result 1
test equations-nsf-ngspice {nfet follower shift within 1% of the operating point} -body {
    set entry [kenseg::size::device tt 27 nsf]
    within nsf [kenseg::eq::nsf_shift 2.5 [dict get $entry vt0] [dict get $entry gamma] $kenseg::phi \
        [dict get $entry beta] 2e-6] [dict get $points nsf]
} -result 1
