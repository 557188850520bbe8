* ideal converter for the pwl8 bench tests
* The sunk output current is fx_gm times a copy of vin - 1.65 V that passes a first-order lag of
* fx_tau (a behavioural integrator) or, with fx_rc set, a real resistor into a 1 pF capacitor, with a
* cubic term fx_cube, held between fx_lo and fx_hi, and delayed by fx_delay through a matched line. Each input pin is a
* resistor and the supply draws fx_idd. The kit's resistor is stood in for by a plain one, so the
* tests need no models.
.param fx_gm=10u fx_tau=1p fx_rc=0 fx_cube=0 fx_lo=-20u fx_hi=20u fx_delay=1n fx_idd=100u
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub L=1 mult=1
R0 r0 r1 {7373.8*L}
.ends
.param fx_real={fx_rc > 0 ? 1 : 0}
.subckt pwl8 vin iout itail1 itail2 itail3 itail4 itail5 itail6 itail7 itail8 icut ishift iladder vdd vss
Rt1 itail1 vss 1k
Rt2 itail2 vss 1k
Rt3 itail3 vss 1k
Rt4 itail4 vss 1k
Rt5 itail5 vss 1k
Rt6 itail6 vss 1k
Rt7 itail7 vss 1k
Rt8 itail8 vss 1k
Rcut icut vss 1k
Rshift ishift vss 1k
Rladder iladder vss 1k
Bsupply vdd vss I={fx_idd}
Bdiff diff vss V=v(vin,vss)-1.65
Rrc diff lag {fx_rc > 0 ? fx_rc : 1}
Crc lag vss {fx_rc > 0 ? 1p : 1e-30}
Blag vss slow I=1e-12*(v(diff,vss)-v(slow,vss))/fx_tau
Cslow slow vss 1p
Bpick picked vss V=fx_real*v(lag,vss)+(1-fx_real)*v(slow,vss)
Tdelay picked vss late vss Z0=1k TD={fx_delay}
Rlate late vss 1k
Bout iout vss I=min(fx_hi, max(fx_lo, fx_gm*v(late,vss) + fx_cube*v(late,vss)^3))
.ends
