* shift_dc level shifter transfers and supply
* Defaults for a run by hand; signoff sets vdd, the models and the temperature.
.param vdd=3.3 icut=2u ishift=1u

* supply of the bias inputs, and one input source for every cell
Vdd vdd 0 {vdd}
Vin vin 0 1.65

* psf2
Vsi_psf2 vdd_in_psf2 0 {vdd}
Ici_psf2 vdd icut_in_psf2 {icut}
Xin_psf2 vin in_psf2 icut_in_psf2 vdd_in_psf2 0 shin_psf2
Vsr_psf2 vdd_ref_psf2 0 {vdd}
Icr_psf2 vdd icut_ref_psf2 {icut}
Isr_psf2 vdd ishift_ref_psf2 {ishift}
Xref_psf2 vin ref_psf2 icut_ref_psf2 ishift_ref_psf2 vdd_ref_psf2 0 shref_psf2

* psfm
Vsi_psfm vdd_in_psfm 0 {vdd}
Ici_psfm vdd icut_in_psfm {icut}
Xin_psfm vin in_psfm icut_in_psfm vdd_in_psfm 0 shin_psfm
Vsr_psfm vdd_ref_psfm 0 {vdd}
Icr_psfm vdd icut_ref_psfm {icut}
Isr_psfm vdd ishift_ref_psfm {ishift}
Xref_psfm vin ref_psfm icut_ref_psfm ishift_ref_psfm vdd_ref_psfm 0 shref_psfm

* psf
Vsi_psf vdd_in_psf 0 {vdd}
Ici_psf vdd icut_in_psf {icut}
Xin_psf vin in_psf icut_in_psf vdd_in_psf 0 shin_psf
Vsr_psf vdd_ref_psf 0 {vdd}
Icr_psf vdd icut_ref_psf {icut}
Isr_psf vdd ishift_ref_psf {ishift}
Xref_psf vin ref_psf icut_ref_psf ishift_ref_psf vdd_ref_psf 0 shref_psf

* np
Vsi_np vdd_in_np 0 {vdd}
Ici_np vdd icut_in_np {icut}
Xin_np vin in_np icut_in_np vdd_in_np 0 shin_np
Vsr_np vdd_ref_np 0 {vdd}
Icr_np vdd icut_ref_np {icut}
Isr_np vdd ishift_ref_np {ishift}
Xref_np vin ref_np icut_ref_np ishift_ref_np vdd_ref_np 0 shref_np

* npl
Vsi_npl vdd_in_npl 0 {vdd}
Ici_npl vdd icut_in_npl {icut}
Xin_npl vin in_npl icut_in_npl vdd_in_npl 0 shin_npl
Vsr_npl vdd_ref_npl 0 {vdd}
Icr_npl vdd icut_ref_npl {icut}
Isr_npl vdd ishift_ref_npl {ishift}
Xref_npl vin ref_npl icut_ref_npl ishift_ref_npl vdd_ref_npl 0 shref_npl

.control
set wr_singlescale
set wr_vecnames

* sweep every cell together, each on a supply of its own
dc vin 0 3.3 0.01
wrdata shift_dc_sweep v(in_psf2) v(ref_psf2) i(vsi_psf2) i(vsr_psf2) v(in_psfm) v(ref_psfm) i(vsi_psfm) i(vsr_psfm) v(in_psf) v(ref_psf) i(vsi_psf) i(vsr_psf) v(in_np) v(ref_np) i(vsi_np) i(vsr_np) v(in_npl) v(ref_npl) i(vsi_npl) i(vsr_npl)
.endc
.end
