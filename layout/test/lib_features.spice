* Strip library feature test cell

.subckt lib_features vdd vss inp inn da db tail nbias nin nout pin pout pbias psrc

* Pair and tail
XM1 da inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 m=1
XM2 db inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 m=1
XMT tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 m=1

* nfet mirror
XMA nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=2 m=1
XMB nout nin vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1

* pfet mirror and source
XMC pin pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMD pout pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMS psrc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1

.ends
