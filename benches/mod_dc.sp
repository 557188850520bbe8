* mod_dc segment module gm, curvature, window and supply
* Defaults for a run by hand; signoff sets vdd, the models and the temperature.
.param vdd=3.3
.param vref=2.45 vmid=1.65
* The tail reference inom, icut and gmtarget come from designs/pwl8/pwl8.bench.spice, which
* the configuration includes, so include that file for a run by hand.
.csparam vref_nom={vref}
.csparam icut_nom={icut}
.csparam gm_target={gmtarget}

* supplies and output held at mid-rail
Vdd vdd 0 {vdd}
Vdc vdd_clamp 0 {vdd}
Vsc vss_clamp 0 0
Vout iout 0 {vmid}

* inputs: vinp = vrefp + vdiff
Vcm vrefp 0 {vref}
Vdiff vdiff 0 0
Ein vinp vrefp vdiff 0 1

* bias references
* The tail reference follows the bias cell law inom*(T/300.15 K)^1.75 when vlaw is 1,
* and stays at inom when vlaw is 0. vscale is the tail DAC setting (0.65 to 1.35).
Vscale vscale 0 1
Vlaw vlaw 0 1
Btail vdd itail I={inom}*v(vscale)*(v(vlaw)*pow((temper+273.15)/300.15,1.75)+1-v(vlaw))
Icut vdd icut {icut}

Xdut vinp vrefp iout itail icut vdd_clamp vss_clamp vdd 0 module

.control
set wr_singlescale
set wr_vecnames
let ilow = -icut_nom/2
let ihigh = icut_nom/2
set ilow = "$&ilow"
set ihigh = "$&ihigh"
set icut = "$&icut_nom"
set target = "$&gm_target"
set vref = "$&vref_nom"

* sweep the tail DAC end points and the middle
foreach scale 0.65 1.0 1.35
  alter vscale dc = $scale
  dc vdiff -0.4 0.4 0.005
  let isink = -i(vout)
  meas dc vdown when isink=$ilow
  meas dc vup when isink=$ihigh
  let gm = $icut/(vup - vdown)
  set gm$scale = "$&gm"
end
let gm_code0_uav = $gm0.65*1e6
let gm_uav = $gm1.0*1e6
let gm_code63_uav = $gm1.35*1e6
print gm_code0_uav gm_uav gm_code63_uav

* find the tail setting that gives the target gm, refined once
let st = ($target/$gm1.0)^2
if st < 0.65
  let st = 0.65
end
if st > 1.35
  let st = 1.35
end
set st = "$&st"
alter vscale dc = $st
dc vdiff -0.4 0.4 0.005
let isink = -i(vout)
meas dc vdown when isink=$ilow
meas dc vup when isink=$ihigh
let gm = $icut/(vup - vdown)
let tail_scale = $st*($target/gm)^2

* The trim reaches no setting outside the DAC range, so the search stops at its ends.
if tail_scale < 0.65
  let tail_scale = 0.65
end
if tail_scale > 1.35
  let tail_scale = 1.35
end
print tail_scale
let stm = tail_scale*(1 - 8*0.011)
let stp = tail_scale*(1 + 8*0.011)
set st = "$&tail_scale"
set stm = "$&stm"
set stp = "$&stp"

* write the transfer at the target setting and 8 tail steps either side
alter vscale dc = $stm
dc vdiff -0.5 0.5 0.004
let isink = -i(vout)
wrdata mod_dc_minus isink

alter vscale dc = $stp
dc vdiff -0.5 0.5 0.004
let isink = -i(vout)
wrdata mod_dc_plus isink

alter vscale dc = $st
dc vdiff -0.5 0.5 0.004
let isink = -i(vout)
wrdata mod_dc_target isink

* sweep the common mode at the centre and both active edges
let half = $icut/$target
set half = "$&half"
let lowedge = -half
set lowedge = "$&lowedge"
set side = 0
foreach edge $lowedge 0 $half
  alter vdiff dc = $edge
  dc vcm 1.5 3.3 0.01
  let isink = -i(vout)
  wrdata mod_dc_window$side isink
  let next = $side + 1
  set side = "$&next"
end
alter vdiff dc = 0

* supply at tail code 63 with the design-point reference
alter vlaw dc = 0
alter vscale dc = 1.35
dc vdiff -0.45 0.45 0.45
let idd = -i(vdd) - i(vdc)
wrdata mod_dc_supply idd

echo "icut $icut" > mod_dc_setup.txt
echo "vref $vref" >> mod_dc_setup.txt
echo "half $half" >> mod_dc_setup.txt
.endc
.end
