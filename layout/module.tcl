# Segment module layout

source layout/lib/strip.tcl

strip::cell module

# Tail and Itail/2 sinks, MTD in the centre
strip::group nfet vss
strip::add sinks -w 2 -l 4 \
    -gates {itail itail itail itail | itail itail | itail itail itail} \
    -columns {ky vss tb vss kx ta vss kx vss tb vss ky}

# Cascodes on vcn, in the order of the sinks
strip::add ncascodes -w 4 -l 1 \
    -gates {vcn | vcn | vcn vcn | vcn | vcn | vcn | vcn vcn | vcn | vcn} \
    -columns {xa x y ky tb cs tb kx x itail ta x kx tb cs tb ky y xb iout}

# Input pair ABBA, sources on the outer columns
strip::group nfet vss
strip::add pair -w 1.225 -l 4 \
    -gates {vinp | vrefp vrefp | vinp} \
    -columns {cs d1 d2 cs d2 d1 cs}

# Icut sinks
strip::add icut_sinks -w 2 -l 4 \
    -gates {icut icut | icut} \
    -columns {pc vss icut vss vcp}

# X mirror, MXD beside MXO, then the MXK1 diodes
# A fault patch doubles MXO by setting this to 2, so keep it on a line of its own.
set mxo_fingers 1
set gates {x}
set columns {xa vss}
for {set finger 0} {$finger < $mxo_fingers} {incr finger} {
    lappend gates x
    lappend columns [lindex {xb vss} [expr {$finger % 2}]]
}
strip::add xmirror -w 2 -l 2 \
    -gates [concat $gates | {xr xr xr xr}] \
    -columns [concat $columns {vss xr vss xr vss}]

# X clamp and its replica
strip::add xclamp -w 1 -l 1 \
    -gates {vbx vbx vbx vbx | vbx} \
    -columns {xr vbx xr vbx xr x vdd_clamp}

# Bias diodes
strip::add vcn_diode -w 1 -l 6 -gates {vcn} -columns {vss vcn}
strip::add vby_sink -w 0.5 -l 8 -gates {icut} -columns {vss vby}

# Loads and their copies, mirrored about the centre
strip::group pfet vdd
strip::add loads -w 4 -l 2 \
    -gates {d1 d1 | d2 d2} \
    -columns {ca vdd la lb vdd cb}

# Y mirror, MYD beside MYO, then the MYK1 diodes
strip::add ymirror -w 4 -l 2 \
    -gates {y y | yr yr yr yr yr yr yr yr} \
    -columns {ya vdd yb vdd yr vdd yr vdd yr vdd yr vdd}

# Cascodes on vcp
strip::add pcascodes -w 4 -l 1 \
    -gates {vcp | vcp | vcp | vcp vcp | vcp} \
    -columns {x ca la d1 d2 lb cb y ya yb iout}

# Icut sources, MPD in the middle
strip::group pfet vdd
strip::add sources -w 2 -l 4 \
    -gates {pc pc | pc pc | pc} \
    -columns {sxa vdd soa pa vdd sba vdd sya}

# Source cascodes, Y clamp and its replica
strip::add scascodes -w 2 -l 1 \
    -gates {vcp | vcp | vcp | vcp | vcp vby | vby vby vby vby vby vby vby vby} \
    -columns {x sxa soa iout pc pa sba vcn sya y vss_clamp yr vby yr vby yr vby yr vby yr}

# Replica source and bias diode
strip::add replica -w 0.5 -l 16 -gates {pc} -columns {vdd sra}
strip::add replica_cascode -w 0.5 -l 1 -gates {vcp} -columns {sra vbx}
strip::add vcp_diode -w 1 -l 8 -gates {vcp} -columns {vdd vcp}

# Ports in the order of the schematic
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
