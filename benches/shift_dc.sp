* shift_dc level shifter transfers and supply
* Defaults for a run by hand; signoff sets vdd, the models and the temperature.
.param vdd=3.3 icut=2u vbg=1.2

* supply of the bias inputs, and one input source for every cell
Vdd vdd 0 {vdd}
Vin vin 0 1.65

* ishift is a bandgap voltage over a res_xhigh_po of the shifter resistors' width, as the bias cell
* will make it, so the drop of every reference shifter is a resistor ratio times vbg
Vbg bg 0 {vbg}
XRbg bg sense 0 sky130_fd_pr__res_xhigh_po_0p35 L=210 mult=1 m=1
Vsense sense 0 0

* psfz
Vsi_psfz vdd_in_psfz 0 {vdd}
Ici_psfz vdd icut_in_psfz {icut}
Xin_psfz vin in_psfz icut_in_psfz vdd_in_psfz 0 shin_psfz
Vsr_psfz vdd_ref_psfz 0 {vdd}
Icr_psfz vdd icut_ref_psfz {icut}
Fsr_psfz vdd ishift_ref_psfz Vsense 1
Xref_psfz vin ref_psfz icut_ref_psfz ishift_ref_psfz vdd_ref_psfz 0 shref_psfz

* psfh
Vsi_psfh vdd_in_psfh 0 {vdd}
Ici_psfh vdd icut_in_psfh {icut}
Xin_psfh vin in_psfh icut_in_psfh vdd_in_psfh 0 shin_psfh
Vsr_psfh vdd_ref_psfh 0 {vdd}
Icr_psfh vdd icut_ref_psfh {icut}
Fsr_psfh vdd ishift_ref_psfh Vsense 1
Xref_psfh vin ref_psfh icut_ref_psfh ishift_ref_psfh vdd_ref_psfh 0 shref_psfh

* psfm
Vsi_psfm vdd_in_psfm 0 {vdd}
Ici_psfm vdd icut_in_psfm {icut}
Xin_psfm vin in_psfm icut_in_psfm vdd_in_psfm 0 shin_psfm
Vsr_psfm vdd_ref_psfm 0 {vdd}
Icr_psfm vdd icut_ref_psfm {icut}
Fsr_psfm vdd ishift_ref_psfm Vsense 1
Xref_psfm vin ref_psfm icut_ref_psfm ishift_ref_psfm vdd_ref_psfm 0 shref_psfm

* psf
Vsi_psf vdd_in_psf 0 {vdd}
Ici_psf vdd icut_in_psf {icut}
Xin_psf vin in_psf icut_in_psf vdd_in_psf 0 shin_psf
Vsr_psf vdd_ref_psf 0 {vdd}
Icr_psf vdd icut_ref_psf {icut}
Fsr_psf vdd ishift_ref_psf Vsense 1
Xref_psf vin ref_psf icut_ref_psf ishift_ref_psf vdd_ref_psf 0 shref_psf

* npm
Vsi_npm vdd_in_npm 0 {vdd}
Ici_npm vdd icut_in_npm {icut}
Xin_npm vin in_npm icut_in_npm vdd_in_npm 0 shin_npm
Vsr_npm vdd_ref_npm 0 {vdd}
Icr_npm vdd icut_ref_npm {icut}
Fsr_npm vdd ishift_ref_npm Vsense 1
Xref_npm vin ref_npm icut_ref_npm ishift_ref_npm vdd_ref_npm 0 shref_npm

* np
Vsi_np vdd_in_np 0 {vdd}
Ici_np vdd icut_in_np {icut}
Xin_np vin in_np icut_in_np vdd_in_np 0 shin_np
Vsr_np vdd_ref_np 0 {vdd}
Icr_np vdd icut_ref_np {icut}
Fsr_np vdd ishift_ref_np Vsense 1
Xref_np vin ref_np icut_ref_np ishift_ref_np vdd_ref_np 0 shref_np

* npl
Vsi_npl vdd_in_npl 0 {vdd}
Ici_npl vdd icut_in_npl {icut}
Xin_npl vin in_npl icut_in_npl vdd_in_npl 0 shin_npl
Vsr_npl vdd_ref_npl 0 {vdd}
Icr_npl vdd icut_ref_npl {icut}
Fsr_npl vdd ishift_ref_npl Vsense 1
Xref_npl vin ref_npl icut_ref_npl ishift_ref_npl vdd_ref_npl 0 shref_npl

.control
set wr_singlescale
set wr_vecnames

* sweep every cell together, each on a supply of its own
dc vin 0 3.3 0.01
wrdata shift_dc_sweep v(in_psfz) v(ref_psfz) i(vsi_psfz) i(vsr_psfz) v(in_psfh) v(ref_psfh) i(vsi_psfh) i(vsr_psfh) v(in_psfm) v(ref_psfm) i(vsi_psfm) i(vsr_psfm) v(in_psf) v(ref_psf) i(vsi_psf) i(vsr_psf) v(in_npm) v(ref_npm) i(vsi_npm) i(vsr_npm) v(in_np) v(ref_np) i(vsi_np) i(vsr_np) v(in_npl) v(ref_npl) i(vsi_npl) i(vsr_npl)
.endc
.end
