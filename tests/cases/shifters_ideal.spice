* first-order input shifters and a capacitive module for the shift_tran bench tests
* Every input cell shifts by fx_shift and follows through R into C, a lag of fx_tau = R * C. The
* module stub and the bench route add 11 fF per load, which adds about 2 ps at R = 100 ohm.
.param fx_shift=1.0 fx_tau=0.5n fx_r=100
.subckt module vinp vrefp iout itail icut vdd_clamp vss_clamp vdd vss
Cgate vinp vss 1f
Rtail itail vss 1k
Rcut icut vss 1k
Rout iout vss 1meg
.ends
.subckt shin_psfz vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_psfh vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_psfm vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_psf vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_npm vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_np vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
.subckt shin_npl vin vinp icut vdd vss
Eshift ideal vss vin vss 1
Vshift open ideal {fx_shift}
Rlag open vinp {fx_r}
Clag vinp vss {fx_tau/fx_r}
Rcut icut vss 1k
.ends
