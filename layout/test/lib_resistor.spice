* Strip library resistor test cell

.subckt lib_resistor vdd vss nbias pbias top out sense

* Load, four bars of 10 um in series
XR1 top out vss sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1 m=1

* Sense tap, one bar
XR2 out sense vss sky130_fd_pr__res_xhigh_po_0p69 L=5 mult=1 m=1

* Sink and source, two fingers of 2 um each
XMN out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XMP top pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=2 m=1

.ends
