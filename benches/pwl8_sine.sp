* pwl8_sine static transfer and one sine into the load
.csparam frequency_run={frequency}
.csparam settle_run={settle}
.csparam static_run={static}
.csparam lead_run={lead}
.control
set wr_singlescale
set wr_vecnames

* sweep the static transfer of the same netlist into the same load
if static_run > 0
  dc vin 0.3 3.0 0.01
  let isink = -i(vload)
  wrdata pwl8_static isink
end

* settle for whole periods, then keep two periods and a little more at T/200 or finer,
* and the lead before them that a delayed copy of the input reaches back to
let period = 1/frequency_run
let step = period/200
let stop = settle_run*period + 2.01*period
let start = settle_run*period - lead_run
set step = "$&step"
set start = "$&start"
set stop = "$&stop"
tran $step $stop $start $step
let isink = -i(vload)
wrdata pwl8_wave v(vin) isink
.endc
