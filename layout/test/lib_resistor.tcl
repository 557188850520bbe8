# Strip library resistor test cell

source layout/lib/strip.tcl

strip::cell lib_resistor

# Sink the output current
strip::group nfet vss
strip::add sink -w 2 -l 1 -gates {nbias nbias} -columns {vss out vss}

# Draw the load in four bars and the sense tap in one wide bar to its left
strip::group res vss
strip::resistor load -w 0.35 -l 10 -bars 4 -ends {top out}
strip::resistor tap -w 0.69 -l 5 -bars 1 -ends {out sense} -place left

# Feed the top of the load from vdd
strip::group pfet vdd
strip::add source -w 2 -l 1 -gates {pbias pbias} -columns {vdd top vdd}

# Make the ports in the order of the schematic
strip::port vdd 1 -use power
strip::port vss 2 -use ground
set index 2
foreach net {nbias pbias top out sense} {
    strip::port $net [incr index]
}

strip::write
quit -noprompt
