* Level shifter cells

* Input shifters

.subckt shin_psfz vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vin vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=2 m=1
XMS1 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=6 nf=6 m=1
.ends

.subckt shin_psfh vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vin vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=2 W=6 nf=12 m=1
XMS1 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=24 nf=24 m=1
.ends

.subckt shin_psfm vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vin vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=6 nf=12 m=1
XMS1 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=24 nf=24 m=1
.ends

.subckt shin_psf vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vin vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=16 m=1
XMS1 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=16 m=1
.ends

.subckt shin_npm vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vin s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=64 nf=4 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=4 m=1
XMF2 vss s1 vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=4 nf=8 m=1
XMS2 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=16 m=1
.ends

.subckt shin_np vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vin s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=64 nf=4 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=4 m=1
XMF2 vss s1 vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=16 m=1
XMS2 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=16 m=1
.ends

.subckt shin_npl vin vinp icut vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vin s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=32 nf=4 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=4 m=1
XMF2 vss s1 vinp vinp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=8 m=1
XMS2 vinp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=8 m=1
.ends

* Reference shifters
* One finger of each input follower at its finger current, then the resistor, which carries the
* ishift current up from vsh to vrefp.

.subckt shref_psfz vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vtap vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XMS1 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=3 nf=3 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_psfh vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vtap vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.5 nf=1 m=1
XMS1 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_psfm vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vtap vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=0.5 nf=1 m=1
XMS1 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_psf vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vss vtap vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMS1 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_npm vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vtap s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=1 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF2 vss s1 vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=0.5 nf=1 m=1
XMS2 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_np vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vtap s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=1 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF2 vss s1 vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMS2 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends

.subckt shref_npl vtap vrefp icut ishift vdd vss
XMB icut icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2 m=1
XMBP pb icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF1 vdd vtap s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1 m=1
XMK1 s1 icut vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMF2 vss s1 vsh vsh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
XMS2 vsh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMI ishift ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIS vsh ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMIC pr ishift vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPR pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XMPS vrefp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XR1 vrefp r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
XR4 r3 vsh vss sky130_fd_pr__res_xhigh_po_0p35 L=8.75 mult=1 m=1
.ends
