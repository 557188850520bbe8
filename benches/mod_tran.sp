* mod_tran segment module transition delay and glitch
* Defaults for a run by hand; signoff sets vdd, the models and the temperature.
.param vdd=3.3
.param vref=2.45 vmid=1.65
* The tail reference inom, icut and gmtarget come from designs/pwl8/pwl8.bench.spice, which
* the configuration includes, so include that file for a run by hand.
* The input crosses the segment at the steepest slope of a 0.3 to 3.0 V sine at 10 MHz,
* 2*pi*10 MHz*1.35 V = 84.8 V/us, from 0.5 V below vrefp to 0.5 V above and back.
.param slope=84.8e6 span=0.5 hold=10n
.param ramp={2*span/slope}
* Two slower transitions follow at the steepest slope of the same sine at 1 MHz, 8.48 V/us,
* a fall from tfall and a rise from trise, each followed by a settling hold.
.param slow=8.48e6 tfall=200n trise=500n tend=800n
.param sramp={2*span/slow}
.csparam vref_nom={vref}
.csparam span_nom={span}
.csparam tfall_nom={tfall}
.csparam trise_nom={trise}
.csparam tend_nom={tend}
.csparam sramp_nom={sramp}

* supplies and output held at mid-rail
Vdd vdd 0 {vdd}
Vdc vdd_clamp 0 {vdd}
Vsc vss_clamp 0 0
Vout iout 0 {vmid}

* input ramps, from 0.5 V below vrefp to 0.5 V above and back
Vcm vrefp 0 {vref}
* A second rise after 20 ns low times a clamp that recovers slowly after a fall.
Vin vinp 0 PWL(0 {vref-span} {hold} {vref-span} {hold+ramp} {vref+span} {3*hold+ramp} {vref+span} {3*hold+2*ramp} {vref-span} {5*hold+2*ramp} {vref-span} {5*hold+3*ramp} {vref+span} {7*hold+3*ramp} {vref+span}
+ {tfall} {vref+span} {tfall+sramp} {vref-span} {trise} {vref-span} {trise+sramp} {vref+span} {tend} {vref+span})

* bias references at the middle tail code, tail following the bias cell law
Btail vdd itail I={inom}*pow((temper+273.15)/300.15,1.75)
Icut vdd icut {icut}

Xdut vinp vrefp iout itail icut vdd_clamp vss_clamp vdd 0 module

.control
set wr_singlescale
set wr_vecnames
let vlow = vref_nom - span_nom
let vhigh = vref_nom + span_nom
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* find the static crossing of the mid level
dc vin $vlow $vhigh 0.005
let isink = -i(vout)
let mid = (isink[0] + isink[length(isink) - 1])/2
set mid = "$&mid"
meas dc vcross when isink=$mid
let vcross = vcross
set vcross = "$&vcross"
wrdata mod_tran_static isink

* time both transitions against the static crossing
tran 0.05n 120n
let isink = -i(vout)
meas tran input_rise when v(vinp)=$vcross rise=1
meas tran output_rise when isink=$mid rise=1
meas tran input_fall when v(vinp)=$vcross fall=1
meas tran output_fall when isink=$mid fall=1
meas tran input_again when v(vinp)=$vcross rise=2
meas tran output_again when isink=$mid rise=2
let delay_rise_ns = (output_rise - input_rise)*1e9
let delay_fall_ns = (output_fall - input_fall)*1e9
let delay_again_ns = (output_again - input_again)*1e9
let delay_ns = max(max(delay_rise_ns, delay_fall_ns), delay_again_ns)
print delay_rise_ns delay_fall_ns delay_again_ns delay_ns

* run the slow transitions on a coarser step and write them on the uniform time grid
set tend = "$&tend_nom"
tran 0.5n $tend
let isink = -i(vout)
let vin = v(vinp)
linearize isink vin
wrdata mod_tran_slow vin isink
echo "vref $&vref_nom" > mod_tran_setup.txt
echo "tfall $&tfall_nom" >> mod_tran_setup.txt
echo "trise $&trise_nom" >> mod_tran_setup.txt
echo "tend $&tend_nom" >> mod_tran_setup.txt
echo "ramp $&sramp_nom" >> mod_tran_setup.txt
.endc
.end
