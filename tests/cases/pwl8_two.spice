* two-segment converter for the layout generator test
* Segments 1 and 2 share one input cell, and the cells are the drawn module and psf shifters.
.subckt pwl8 vin iout itail1 itail2 icut ishift iladder vdd vss
xin1 vin vinp1 icut_in1 vdd vss shin_psf
xref1 tap1 vrefp1 icut_ref1 ishift1 vdd vss shref_psf
xmod1 vinp1 vrefp1 iout itail1 icut_mod1 vdd vss vdd vss module
xref2 tap2 vrefp2 icut_ref2 ishift2 vdd vss shref_psf
xmod2 vinp1 vrefp2 iout itail2 icut_mod2 vdd vss vdd vss module
.ends
.subckt module vinp vrefp iout itail icut vdd_clamp vss_clamp vdd vss
.ends
.subckt shin_psf vin vinp icut vdd vss
.ends
.subckt shref_psf vtap vrefp icut ishift vdd vss
.ends
