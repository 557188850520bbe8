* ideal segment module for bench tests
* Sink current clamp(gm*(vinp-vrefp)) between fx_lo and fx_hi, gm scaled by sqrt of the tail reference,
* a narrow bump of fx_bump inside the active region, a pair window from fx_wlo to fx_whi on vrefp,
* fixed clamp pin currents, a supply of fx_ibase plus fx_ihigh when vinp is above vrefp,
* and a first-order lag of fx_rise or fx_fall seconds on vinp-vrefp, chosen by the sense of the change,
* with fx_rise2 in place of fx_rise after the time fx_switch. A triangular bump of height fx_glitch_rise,
* fx_glitch_half wide on each side, is added at lagged input +fx_glitch_at while the input rises, and one of
* fx_glitch_fall at -fx_glitch_at while it falls, so each transition carries a known charge. The input
* is taken fx_offset volts below vinp - vrefp, which is the input-referred offset.
* The bias parameters that the configuration takes from its parameter dict are fixed here.
.param inom=2.5u icut=2u gmtarget=11.85u
.param fx_gm=11.85u fx_hi=2u fx_lo=-2u fx_bump=0 fx_wlo=1.5 fx_whi=3.2
.param fx_ixclamp=5n fx_iyclamp=7n fx_ibase=30u fx_ihigh=5u fx_rise=1p fx_fall=1p
.param fx_rise2=1p fx_switch=1
.param fx_glitch_rise=0 fx_glitch_fall=0 fx_glitch_at=0.2 fx_glitch_half=0.02 fx_offset=0
.subckt module vinp vrefp iout itail icut vdd_clamp vss_clamp vdd vss
Rtail itail vss 1k
Rcut icut vss 1k
Bgain gain vss V={fx_gm}*sqrt(max(v(itail,vss),0)/2.5m)
Rgain gain vss 1meg
Bwin win vss V=(v(vrefp,vss) >= {fx_wlo} && v(vrefp,vss) <= {fx_whi}) ? 1 : 0.5
Rwin win vss 1meg
Blag vss lag I=1p*(v(vinp,vrefp)-{fx_offset}-v(lag,vss))/(v(vinp,vrefp) > v(lag,vss) ? (time < {fx_switch} ? {fx_rise} : {fx_rise2}) : {fx_fall})
Clag lag vss 1p
Bout iout vss I=v(win)*(min({fx_hi}, max({fx_lo}, v(gain)*v(lag,vss))) + {fx_bump}*exp(-((v(lag,vss)-0.02)/0.004)^2))
+ + {fx_glitch_rise}*max(0, 1 - abs(v(lag,vss) - {fx_glitch_at})/{fx_glitch_half})*(v(vinp,vrefp) > v(lag,vss) ? 1 : 0)
+ + {fx_glitch_fall}*max(0, 1 - abs(v(lag,vss) + {fx_glitch_at})/{fx_glitch_half})*(v(vinp,vrefp) < v(lag,vss) ? 1 : 0)
Bxclamp vdd_clamp vss I={fx_ixclamp}
Byclamp vdd vss_clamp I={fx_iyclamp}
Bsupply vdd vss I={fx_ibase} + (v(vinp,vrefp) > 0 ? {fx_ihigh} : 0)
.ends
