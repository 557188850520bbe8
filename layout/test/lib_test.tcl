# Strip library test cell

source layout/lib/strip.tcl

strip::cell lib_test

# Mirror, diode A and copy B interleaved in pairs (AABBAABB)
strip::group nfet vss
strip::add mirror -w 2 -l 1 \
    -gates {nin nin nin nin nin nin nin nin} \
    -columns {vss nin vss nout vss nin vss nout vss}

# Tail below the ABBA pair, one ring around both
strip::group nfet vss
strip::add tail -w 4 -l 2 -gates {nbias nbias} -columns {vss tail vss}
strip::add pair -w 3 -l 1 -gates {inp inn inn inp} -columns {da tail db tail da}

# pfet mirror, ABBA in pairs, well on vdd
strip::group pfet vdd
strip::add pmirror -w 2 -l 1 \
    -gates {pin pin pin pin pin pin pin pin} \
    -columns {vdd pin vdd pout vdd pout vdd pin vdd}

# pfet follower in a well of its own, tied to its source
strip::group pfet fout
strip::add follower -w 4 -l 1 -gates {fin fin} -columns {vss fout vss}

# Ports in the order of the schematic
strip::port vdd 1 -use power
strip::port vss 2 -use ground
set index 2
foreach net {nin nout inp inn da db nbias pin pout fin fout} {
    strip::port $net [incr index]
}

strip::write
quit -noprompt
