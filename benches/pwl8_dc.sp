* pwl8_dc supply over the input sweep, static transfer and ladder headroom
.csparam vdd_nominal={vdd}
.control
set wr_singlescale
set wr_vecnames

* sweep the input over the whole rail, the output sunk into the load
dc vin 0 3.3 0.02
let isink = -i(vload)
let idd = -i(vdd) - i(vbg)
let imodules = i(v.xdut.vpart_modules)
let iinput = i(v.xdut.vpart_input)
let ireference = i(v.xdut.vpart_reference)
let iladder = i(v.xdut.vpart_ladder)
let ibias = i(v.xdut.vpart_bias)
wrdata pwl8_dc_sweep isink idd imodules iinput ireference iladder ibias

* lower the supply at 0.3 V input until the ladder source leaves saturation
set top = "$&vdd_nominal"
let bottom = $top - 1.0
set bottom = "$&bottom"
alter vin dc = 0.3
dc vdd $top $bottom -0.01
let vtop = v(xdut.tap8)
wrdata pwl8_dc_ladder vtop
echo "vdd $top" > pwl8_dc_setup.txt
.endc
