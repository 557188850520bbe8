# Segment module layout

source layout/lib/strip.tcl
source lib/kenseg/schematic.tcl

# Name the cell from MODULE_CELL, module at the symbol's pair width or module_w2p94 at 2.94 um
set cell module
if {[info exists ::env(MODULE_CELL)]} {
    set cell $::env(MODULE_CELL)
}
if {$cell eq "module"} {
    set pair_width [kenseg::schematic::module_width]
} elseif {[regexp {^module_w(\d+(?:p\d+)?)$} $cell -> digits]
        && [kenseg::schematic::variant [string map {p .} $digits]] eq $cell} {
    set pair_width [string map {p .} $digits]
} else {
    error "module: $cell is neither module nor a pair-width variant such as module_w2p94"
}

strip::cell $cell

# Open the nfet group on the substrate
strip::group nfet vss

# Place the tail and the Itail/4 sinks, the tail fingers about MTD
strip::add sinks -w 6 -l 6 \
    -gates {itail itail itail itail | itail itail itail} \
    -columns {ky vss tb vss ta kx vss tb vss}

# Place the vcn cascodes in the order of the sinks, and the vcn diode
strip::add tail_cascodes -w 4 -l 1 \
    -gates {vcn | vcn | vcn vcn | vcn | vcn vcn | vcn | vcn vcn} \
    -columns {xa x ky y tb cs tb itail ta tb cs tb x kx iout xb iout}
strip::add vcn_diode -w 0.5 -l 8 -gates {vcn} -columns {vss vcn} -place left
strip::add tail_replica -w 1.5 -l 6 -gates {itail} -columns {vss vcpt} -place left

# Place MXD beside MXO
# A fault patch doubles MXO by setting this to 4, so keep it on a line of its own.
set mxo_fingers 2
set columns {xa vss}
for {set finger 1} {$finger <= $mxo_fingers} {incr finger} {
    lappend columns [lindex {vss xb} [expr {$finger % 2}]]
}
strip::add xmirror -w 1 -l 4 -gates [lrepeat [expr {$mxo_fingers + 1}] x] -columns $columns

# Place the input pair ABBA, sources on the outer columns
# Each finger is half of the W that M1 and M2 have in the schematic.
set pair_finger [expr {$pair_width / 2.0}]
strip::add pair -w $pair_finger -l 4 \
    -gates {vinp | vrefp vrefp | vinp} \
    -columns {cs d1 d2 cs d2 d1 cs} \
    -place left

# Place the Icut sinks and the vby sink
strip::add icut_sinks -w 2 -l 4 \
    -gates {icut icut | icut} \
    -columns {pc vss icut vss vcp}
strip::add vby_sink -w 0.5 -l 16 -gates {icut} -columns {vss vby} -place left

# Place the X clamp with MXK2, and the MXK1 diodes
strip::add xclamp -w 1 -l 1 \
    -gates {vbx vbx vbx vbx | vbx} \
    -columns {xr vbx xr vbx xr x vdd_clamp}
strip::add xclamp_diodes -w 1 -l 2 \
    -gates {xr xr xr xr xr xr xr xr} \
    -columns {vss xr vss xr vss xr vss xr vss} \
    -place left

# Open the pfet group in the vdd well
strip::group pfet vdd

# Place the Icut source cascodes, and the sources with MPD in the middle
strip::add source_cascodes -w 2 -l 1 \
    -gates {vcp | vcp vcp | vcp vcp | vcp} \
    -columns {sxa x soa iout soa pa pc pa y sya}
strip::add sources -w 4 -l 8 \
    -gates {pc pc | pc pc | pc pc} \
    -columns {sxa vdd soa pa vdd pa soa vdd sya} \
    -place left

# Place the load cascodes, the loads and copies mirrored about the centre, and MYK2
strip::add load_cascodes -w 8 -l 1 \
    -gates {vcpt | vcpt vcpt | vcpt vcpt | vcpt} \
    -columns {ca x la d1 la lb d2 lb y cb}
strip::add loads -w 4 -l 4 \
    -gates {d1 d1 d1 | d2 d2 d2} \
    -columns {vdd la vdd ca cb vdd lb vdd} \
    -place left
strip::add yclamp_bias -w 2 -l 1 \
    -gates {vby vby vby vby vby vby vby vby} \
    -columns {yr vby yr vby yr vby yr vby yr} \
    -place left

# Open a second pfet group, so that no diffusion lies far from an n-tap
strip::group pfet vdd

# Place the Y clamp, MYD beside MYO with their cascodes, and the MYK1 diodes
strip::add yclamp -w 2 -l 1 -gates {vby} -columns {y vss_clamp}
strip::add ymirror_cascodes -w 4 -l 1 -gates {vcpt vcpt | vcpt} -columns {yb iout yb y ya} -place left
strip::add ymirror -w 2 -l 4 -gates {y y y} -columns {ya vdd yb vdd} -place left
strip::add yclamp_diodes -w 4 -l 2 \
    -gates {yr yr yr yr yr yr yr yr} \
    -columns {vdd yr vdd yr vdd yr vdd yr vdd} \
    -place left

# Place the replica source
strip::add replica -w 0.5 -l 16 -gates {pc} -columns {vdd sra}

# Place the tail replica diode and its copy into the vcn diode
strip::add tail_replica_diode -w 0.5 -l 6 -gates {vcpt vcpt} -columns {vcn vdd vcpt}

# Place the vcp diode and the replica cascode
strip::add vcp_diode -w 1 -l 6 -gates {vcp} -columns {vdd vcp}
strip::add replica_cascode -w 0.5 -l 1 -gates {vcp} -columns {sra vbx} -place left

# Make the ports in the order of the schematic
strip::port vinp 1 -direction input
strip::port vrefp 2 -direction input
strip::port iout 3 -direction output
strip::port itail 4 -direction input
strip::port icut 5 -direction input
strip::port vdd_clamp 6
strip::port vss_clamp 7
strip::port vdd 8 -use power
strip::port vss 9 -use ground

strip::write
quit -noprompt
