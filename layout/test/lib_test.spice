* Strip library test cell

.subckt lib_test vdd vss nin nout inp inn da db nbias pin pout fin fout

* nfet mirror, 4 fingers of 2 um each
XMA nin nin vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XMB nout nin vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4 m=1

* Differential pair and tail
XM1 da inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=2 m=1
XM2 db inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=2 m=1
XMT tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=2 m=1

* pfet mirror
XMC pin pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XMD pout pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 m=1

* pfet follower, body on its source
XMF vss fin fout fout sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 m=1

.ends
