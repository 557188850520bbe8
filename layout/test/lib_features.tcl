# Strip library feature test cell

source layout/lib/strip.tcl

strip::cell lib_features

# ABBA pair with breaks, and its tail to the left with two dummies at each end
strip::group nfet vss
strip::add pair -w 1.5 -l 1 \
    -gates {inp | inn inn | inp} \
    -columns {tail da db tail db da tail}
strip::add tail -w 2 -l 2 -gates {nbias nbias} -columns {vss tail vss} -dummies 2 -place left

# Mirror with a break, dummies tied to the ring
strip::add mirror -w 1 -l 1 \
    -gates {nin nin | nin} \
    -columns {vss nin vss nout vss} \
    -dummygate rail

# pfet mirror with a shorter source beside it
strip::group pfet vdd
strip::add pmirror -w 2 -l 1 -gates {pin pin} -columns {pin vdd pout}
strip::add source -w 1 -l 2 -gates {pbias} -columns {vdd psrc} -place left

# Ports in the order of the schematic
strip::port vdd 1 -use power
strip::port vss 2 -use ground
set index 2
foreach net {inp inn da db tail nbias nin nout pin pout pbias psrc} {
    strip::port $net [incr index]
}

strip::write
quit -noprompt
