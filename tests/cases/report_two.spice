* extracted netlist for the layout report test
.subckt pwl8 vin iout vdd vss
X0 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=2 l=4
X1 a b c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2
X2 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75
Cw0 vin iout 1e-15
Cw1 vin vss 2.5e-15
.ends
