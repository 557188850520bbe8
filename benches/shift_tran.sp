* shift_tran input shifter tracking at the 10 MHz slope
* Defaults for a run by hand; signoff sets vdd, the models and the temperature.
* croute stands for the route from an input cell to each pair gate it drives.
.param vdd=3.3 icut=2u itail=2.6u vref=2.45 vmid=1.65 croute=10f

* supplies, and the module outputs held at mid-rail
Vdd vdd 0 {vdd}
Vout iout 0 {vmid}
Vcm vrefp 0 {vref}

* 0.3 V to 3.0 V and back at 84.8 V/us, the steepest slope of a full-range 10 MHz sine
Vin vin 0 pwl(0 0.3 10n 0.3 41.84n 3.0 73.68n 0.3 80n 0.3)

* psfz, driving the pair gates of 1 segment
Ici_psfz vdd icut_in_psfz {icut}
Xin_psfz vin in_psfz icut_in_psfz vdd 0 shin_psfz
Itl_psfz_1 vdd itail_psfz_1 {itail}
Icl_psfz_1 vdd icut_psfz_1 {icut}
Xload_psfz_1 in_psfz vrefp iout itail_psfz_1 icut_psfz_1 vdd 0 vdd 0 module
Croute_psfz_1 in_psfz 0 {croute}

* psfh, driving the pair gates of 1 segment
Ici_psfh vdd icut_in_psfh {icut}
Xin_psfh vin in_psfh icut_in_psfh vdd 0 shin_psfh
Itl_psfh_1 vdd itail_psfh_1 {itail}
Icl_psfh_1 vdd icut_psfh_1 {icut}
Xload_psfh_1 in_psfh vrefp iout itail_psfh_1 icut_psfh_1 vdd 0 vdd 0 module
Croute_psfh_1 in_psfh 0 {croute}

* psfm, driving the pair gates of 1 segment
Ici_psfm vdd icut_in_psfm {icut}
Xin_psfm vin in_psfm icut_in_psfm vdd 0 shin_psfm
Itl_psfm_1 vdd itail_psfm_1 {itail}
Icl_psfm_1 vdd icut_psfm_1 {icut}
Xload_psfm_1 in_psfm vrefp iout itail_psfm_1 icut_psfm_1 vdd 0 vdd 0 module
Croute_psfm_1 in_psfm 0 {croute}

* psf, driving the pair gates of 2 segments
Ici_psf vdd icut_in_psf {icut}
Xin_psf vin in_psf icut_in_psf vdd 0 shin_psf
Itl_psf_1 vdd itail_psf_1 {itail}
Icl_psf_1 vdd icut_psf_1 {icut}
Xload_psf_1 in_psf vrefp iout itail_psf_1 icut_psf_1 vdd 0 vdd 0 module
Croute_psf_1 in_psf 0 {croute}
Itl_psf_2 vdd itail_psf_2 {itail}
Icl_psf_2 vdd icut_psf_2 {icut}
Xload_psf_2 in_psf vrefp iout itail_psf_2 icut_psf_2 vdd 0 vdd 0 module
Croute_psf_2 in_psf 0 {croute}

* npm, driving the pair gates of 1 segment
Ici_npm vdd icut_in_npm {icut}
Xin_npm vin in_npm icut_in_npm vdd 0 shin_npm
Itl_npm_1 vdd itail_npm_1 {itail}
Icl_npm_1 vdd icut_npm_1 {icut}
Xload_npm_1 in_npm vrefp iout itail_npm_1 icut_npm_1 vdd 0 vdd 0 module
Croute_npm_1 in_npm 0 {croute}

* np, driving the pair gates of 2 segments
Ici_np vdd icut_in_np {icut}
Xin_np vin in_np icut_in_np vdd 0 shin_np
Itl_np_1 vdd itail_np_1 {itail}
Icl_np_1 vdd icut_np_1 {icut}
Xload_np_1 in_np vrefp iout itail_np_1 icut_np_1 vdd 0 vdd 0 module
Croute_np_1 in_np 0 {croute}
Itl_np_2 vdd itail_np_2 {itail}
Icl_np_2 vdd icut_np_2 {icut}
Xload_np_2 in_np vrefp iout itail_np_2 icut_np_2 vdd 0 vdd 0 module
Croute_np_2 in_np 0 {croute}

* npl, driving the pair gates of 1 segment
Ici_npl vdd icut_in_npl {icut}
Xin_npl vin in_npl icut_in_npl vdd 0 shin_npl
Itl_npl_1 vdd itail_npl_1 {itail}
Icl_npl_1 vdd icut_npl_1 {icut}
Xload_npl_1 in_npl vrefp iout itail_npl_1 icut_npl_1 vdd 0 vdd 0 module
Croute_npl_1 in_npl 0 {croute}

.control
set wr_singlescale
set wr_vecnames

* static transfer, then the ramp
dc vin 0.2 3.1 0.005
wrdata shift_tran_static v(in_psfz) v(in_psfh) v(in_psfm) v(in_psf) v(in_npm) v(in_np) v(in_npl)
tran 0.05n 80n
wrdata shift_tran_ramp v(vin) v(in_psfz) v(in_psfh) v(in_psfm) v(in_psf) v(in_npm) v(in_np) v(in_npl)
.endc
.end
