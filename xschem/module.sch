v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segment module} -400 -940 0 0 0.6 0.6 {}
T {Ports} -400 -840 0 0 0.4 0.4 {}
T {Input pair and loads} 0 -840 0 0 0.4 0.4 {}
T {Icut mirrors and cascode bias} 1240 -840 0 0 0.4 0.4 {}
T {Tail and Itail/2 sinks} 0 160 0 0 0.4 0.4 {}
T {X diode and output mirror} 1240 160 0 0 0.4 0.4 {}
T {Y diode and output mirror} 1800 160 0 0 0.4 0.4 {}
T {X clamp and replica} 2360 160 0 0 0.4 0.4 {}
T {Y clamp and replica} 2920 160 0 0 0.4 0.4 {}
T {The clamp followers keep the terminal order of the sized netlist, with the drain pin
on x or y. The clamp supply pin acts as the drain in operation.} 2360 560 0 0 0.25 0.25 {}
N 20 -760 300 -760 {}
N 300 -760 580 -760 {}
N 580 -760 860 -760 {}
N 20 -760 20 -730 {}
N 300 -760 300 -730 {}
N 580 -760 580 -730 {}
N 860 -760 860 -730 {}
N 20 -670 20 -610 {}
N 300 -670 300 -610 {}
N 580 -670 580 -610 {}
N 860 -670 860 -610 {}
N 20 -550 20 -530 {}
N 860 -550 860 -530 {}
N 300 -550 300 -330 {}
N 580 -550 580 -330 {}
N 300 -270 300 -240 {}
N 300 -240 580 -240 {}
N 580 -270 580 -240 {}
N 1260 -760 1540 -760 {}
N 1540 -760 1820 -760 {}
N 1820 -760 2100 -760 {}
N 2100 -760 2380 -760 {}
N 2380 -760 2660 -760 {}
N 2660 -760 2940 -760 {}
N 1260 -760 1260 -730 {}
N 1540 -760 1540 -730 {}
N 1820 -760 1820 -730 {}
N 2100 -760 2100 -730 {}
N 2380 -760 2380 -730 {}
N 2660 -760 2660 -730 {}
N 2940 -760 2940 -730 {}
N 1260 -670 1260 -610 {}
N 1540 -670 1540 -610 {}
N 1820 -670 1820 -610 {}
N 2100 -670 2100 -610 {}
N 2380 -670 2380 -610 {}
N 2660 -670 2660 -610 {}
N 1260 -550 1260 -530 {}
N 1540 -550 1540 -530 {}
N 1820 -550 1820 -530 {}
N 2100 -550 2100 -530 {}
N 2660 -550 2660 -530 {}
N 2940 -670 2940 -650 {}
N 1260 -330 1260 -350 {}
N 1540 -330 1540 -350 {}
N 1820 -330 1820 -350 {}
N 2100 -330 2100 -350 {}
N 2380 -330 2380 -350 {}
N 1260 -240 1540 -240 {}
N 1540 -240 1820 -240 {}
N 1820 -240 2100 -240 {}
N 2100 -240 2380 -240 {}
N 1260 -270 1260 -240 {}
N 1540 -270 1540 -240 {}
N 1820 -270 1820 -240 {}
N 2100 -270 2100 -240 {}
N 2380 -270 2380 -240 {}
N 20 270 20 250 {}
N 300 270 300 250 {}
N 580 270 580 250 {}
N 860 270 860 250 {}
N 20 330 20 390 {}
N 300 330 300 390 {}
N 580 330 580 390 {}
N 860 330 860 390 {}
N 20 480 300 480 {}
N 300 480 580 480 {}
N 580 480 860 480 {}
N 20 450 20 480 {}
N 300 450 300 480 {}
N 580 450 580 480 {}
N 860 450 860 480 {}
N 1260 270 1260 250 {}
N 1540 270 1540 250 {}
N 1260 330 1260 390 {}
N 1540 330 1540 390 {}
N 1260 480 1540 480 {}
N 1260 450 1260 480 {}
N 1540 450 1540 480 {}
N 1820 240 2100 240 {}
N 1820 240 1820 270 {}
N 2100 240 2100 270 {}
N 1820 330 1820 390 {}
N 2100 330 2100 390 {}
N 1820 450 1820 470 {}
N 2100 450 2100 470 {}
N 2380 270 2380 250 {}
N 2380 330 2380 390 {}
N 2380 450 2380 480 {}
N 2660 270 2660 250 {}
N 2660 330 2660 350 {}
N 2940 270 2940 240 {}
N 2940 330 2940 390 {}
N 2940 450 2940 470 {}
N 3220 330 3220 310 {}
N 3220 390 3220 410 {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=vinp sim_pinnumber=1}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=vrefp sim_pinnumber=2}
C {opin.sym} -420 -680 0 0 {name=p3 lab=iout sim_pinnumber=3}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=itail sim_pinnumber=4}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=icut sim_pinnumber=5}
C {iopin.sym} -420 -560 0 0 {name=p6 lab=vdd_clamp sim_pinnumber=6}
C {iopin.sym} -420 -520 0 0 {name=p7 lab=vss_clamp sim_pinnumber=7}
C {iopin.sym} -420 -480 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -420 -440 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MC1
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -580 0 0 {name=MC1C
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -700 0 0 {name=M3A
W=4
L=4
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -580 0 0 {name=M3AC
W=8
L=1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -700 0 0 {name=M3B
W=4
L=4
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -580 0 0 {name=M3BC
W=8
L=1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -700 0 0 {name=MC2
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -580 0 0 {name=MC2C
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -300 0 0 {name=M1
W=wpair
L=4
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -300 0 0 {name=M2
W=wpair
L=4
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -760 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -700 0 1 {name=l3 lab=vdd}
C {lab_wire.sym} 20 -640 0 1 {name=l4 lab=ca}
C {lab_pin.sym} -20 -580 0 0 {name=l5 lab=vcpt}
C {lab_pin.sym} 20 -580 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=x}
C {lab_pin.sym} 260 -700 0 0 {name=l8 lab=d1}
C {lab_pin.sym} 300 -700 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 300 -640 0 1 {name=l10 lab=la}
C {lab_pin.sym} 260 -580 0 0 {name=l11 lab=vcpt}
C {lab_pin.sym} 300 -580 0 1 {name=l12 lab=vdd}
C {lab_wire.sym} 300 -440 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 540 -700 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 580 -700 0 1 {name=l15 lab=vdd}
C {lab_wire.sym} 580 -640 0 1 {name=l16 lab=lb}
C {lab_pin.sym} 540 -580 0 0 {name=l17 lab=vcpt}
C {lab_pin.sym} 580 -580 0 1 {name=l18 lab=vdd}
C {lab_wire.sym} 580 -440 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 820 -700 0 0 {name=l20 lab=d2}
C {lab_pin.sym} 860 -700 0 1 {name=l21 lab=vdd}
C {lab_wire.sym} 860 -640 0 1 {name=l22 lab=cb}
C {lab_pin.sym} 820 -580 0 0 {name=l23 lab=vcpt}
C {lab_pin.sym} 860 -580 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 860 -530 0 1 {name=l25 lab=y}
C {lab_pin.sym} 260 -300 0 0 {name=l26 lab=vinp}
C {lab_pin.sym} 300 -300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 -300 0 0 {name=l28 lab=vrefp}
C {lab_pin.sym} 580 -300 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 440 -240 0 0 {name=l30 lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -700 0 0 {name=MPD
W=4
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -580 0 0 {name=MPDC
W=2
L=1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -700 0 0 {name=MSX
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -580 0 0 {name=MSXC
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -700 0 0 {name=MSY
W=4
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -580 0 0 {name=MSYC
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -700 0 0 {name=MSO
W=4
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -580 0 0 {name=MSOC
W=2
L=1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2360 -700 0 0 {name=MPV
W=0.5
L=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -700 0 0 {name=MSR
W=0.5
L=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -580 0 0 {name=MSRC
W=0.5
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -700 0 0 {name=MBP
W=1
L=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -300 0 0 {name=MND
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -300 0 0 {name=MNM
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MNP
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -300 0 0 {name=MNR
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -300 0 0 {name=MBN
W=0.5
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1260 -760 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -700 0 0 {name=l32 lab=pc}
C {lab_pin.sym} 1260 -700 0 1 {name=l33 lab=vdd}
C {lab_wire.sym} 1260 -640 0 1 {name=l34 lab=pa}
C {lab_pin.sym} 1220 -580 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 1260 -580 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1260 -530 0 1 {name=l37 lab=pc}
C {lab_pin.sym} 1500 -700 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 1540 -700 0 1 {name=l39 lab=vdd}
C {lab_wire.sym} 1540 -640 0 1 {name=l40 lab=sxa}
C {lab_pin.sym} 1500 -580 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 1540 -580 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1540 -530 0 1 {name=l43 lab=x}
C {lab_pin.sym} 1780 -700 0 0 {name=l44 lab=pc}
C {lab_pin.sym} 1820 -700 0 1 {name=l45 lab=vdd}
C {lab_wire.sym} 1820 -640 0 1 {name=l46 lab=sya}
C {lab_pin.sym} 1780 -580 0 0 {name=l47 lab=vcp}
C {lab_pin.sym} 1820 -580 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1820 -530 0 1 {name=l49 lab=y}
C {lab_pin.sym} 2060 -700 0 0 {name=l50 lab=pc}
C {lab_pin.sym} 2100 -700 0 1 {name=l51 lab=vdd}
C {lab_wire.sym} 2100 -640 0 1 {name=l52 lab=soa}
C {lab_pin.sym} 2060 -580 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 2100 -580 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2100 -530 0 1 {name=l55 lab=iout}
C {lab_pin.sym} 2340 -700 0 0 {name=l56 lab=vcpt}
C {lab_pin.sym} 2380 -700 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 -610 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 2620 -700 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 2660 -700 0 1 {name=l63 lab=vdd}
C {lab_wire.sym} 2660 -640 0 1 {name=l64 lab=sra}
C {lab_pin.sym} 2620 -580 0 0 {name=l65 lab=vcp}
C {lab_pin.sym} 2660 -580 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2660 -530 0 1 {name=l67 lab=vbx}
C {lab_pin.sym} 2900 -700 0 0 {name=l68 lab=vcp}
C {lab_pin.sym} 2940 -700 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2940 -650 0 1 {name=l70 lab=vcp}
C {lab_pin.sym} 1260 -350 0 1 {name=l71 lab=icut}
C {lab_pin.sym} 1220 -300 0 0 {name=l72 lab=icut}
C {lab_pin.sym} 1260 -300 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1540 -350 0 1 {name=l74 lab=pc}
C {lab_pin.sym} 1500 -300 0 0 {name=l75 lab=icut}
C {lab_pin.sym} 1540 -300 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1820 -350 0 1 {name=l77 lab=vcp}
C {lab_pin.sym} 1780 -300 0 0 {name=l78 lab=icut}
C {lab_pin.sym} 1820 -300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2100 -350 0 1 {name=l80 lab=vby}
C {lab_pin.sym} 2060 -300 0 0 {name=l81 lab=icut}
C {lab_pin.sym} 2100 -300 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2380 -350 0 1 {name=l83 lab=vcn}
C {lab_pin.sym} 2340 -300 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 2380 -300 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1260 -240 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MTDC
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MTD
W=6
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 300 0 0 {name=MTC
W=4
L=1
nf=1
mult=4
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 420 0 0 {name=MT
W=6
L=6
nf=1
mult=4
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 300 0 0 {name=MKXC
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 420 0 0 {name=MKX
W=6
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=MKYC
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 420 0 0 {name=MKY
W=6
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l87 lab=itail}
C {lab_pin.sym} -20 300 0 0 {name=l88 lab=vcn}
C {lab_pin.sym} 20 300 0 1 {name=l89 lab=vss}
C {lab_wire.sym} 20 360 0 1 {name=l90 lab=ta}
C {lab_pin.sym} -20 420 0 0 {name=l91 lab=itail}
C {lab_pin.sym} 20 420 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 300 250 0 1 {name=l93 lab=cs}
C {lab_pin.sym} 260 300 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 300 300 0 1 {name=l95 lab=vss}
C {lab_wire.sym} 300 360 0 1 {name=l96 lab=tb}
C {lab_pin.sym} 260 420 0 0 {name=l97 lab=itail}
C {lab_pin.sym} 300 420 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 580 250 0 1 {name=l99 lab=x}
C {lab_pin.sym} 540 300 0 0 {name=l100 lab=vcn}
C {lab_pin.sym} 580 300 0 1 {name=l101 lab=vss}
C {lab_wire.sym} 580 360 0 1 {name=l102 lab=kx}
C {lab_pin.sym} 540 420 0 0 {name=l103 lab=itail}
C {lab_pin.sym} 580 420 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 860 250 0 1 {name=l105 lab=y}
C {lab_pin.sym} 820 300 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 860 300 0 1 {name=l107 lab=vss}
C {lab_wire.sym} 860 360 0 1 {name=l108 lab=ky}
C {lab_pin.sym} 820 420 0 0 {name=l109 lab=itail}
C {lab_pin.sym} 860 420 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 300 0 0 {name=MXDC
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 420 0 0 {name=MXD
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 300 0 0 {name=MXOC
W=4
L=1
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 420 0 0 {name=MXO
W=1
L=4
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1260 250 0 1 {name=l112 lab=x}
C {lab_pin.sym} 1220 300 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 1260 300 0 1 {name=l114 lab=vss}
C {lab_wire.sym} 1260 360 0 1 {name=l115 lab=xa}
C {lab_pin.sym} 1220 420 0 0 {name=l116 lab=x}
C {lab_pin.sym} 1260 420 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1540 250 0 1 {name=l118 lab=iout}
C {lab_pin.sym} 1500 300 0 0 {name=l119 lab=vcn}
C {lab_pin.sym} 1540 300 0 1 {name=l120 lab=vss}
C {lab_wire.sym} 1540 360 0 1 {name=l121 lab=xb}
C {lab_pin.sym} 1500 420 0 0 {name=l122 lab=x}
C {lab_pin.sym} 1540 420 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1260 480 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MYD
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 420 0 0 {name=MYDC
W=4
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 300 0 0 {name=MYO
W=2
L=4
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 420 0 0 {name=MYOC
W=4
L=1
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 240 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l126 lab=y}
C {lab_pin.sym} 1820 300 0 1 {name=l127 lab=vdd}
C {lab_wire.sym} 1820 360 0 1 {name=l128 lab=ya}
C {lab_pin.sym} 1780 420 0 0 {name=l129 lab=vcpt}
C {lab_pin.sym} 1820 420 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l131 lab=y}
C {lab_pin.sym} 2060 300 0 0 {name=l132 lab=y}
C {lab_pin.sym} 2100 300 0 1 {name=l133 lab=vdd}
C {lab_wire.sym} 2100 360 0 1 {name=l134 lab=yb}
C {lab_pin.sym} 2060 420 0 0 {name=l135 lab=vcpt}
C {lab_pin.sym} 2100 420 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2100 470 0 1 {name=l137 lab=iout}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 300 0 0 {name=MXK2
W=1
L=1
nf=1
mult=4
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 420 0 0 {name=MXK1
W=1
L=2
nf=1
mult=8
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 300 0 0 {name=MXK
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2380 250 0 1 {name=l138 lab=vbx}
C {lab_pin.sym} 2340 300 0 0 {name=l139 lab=vbx}
C {lab_pin.sym} 2380 300 0 1 {name=l140 lab=vss}
C {lab_wire.sym} 2380 360 0 1 {name=l141 lab=xr}
C {lab_pin.sym} 2340 420 0 0 {name=l142 lab=xr}
C {lab_pin.sym} 2380 420 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2380 480 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2660 250 0 1 {name=l145 lab=vdd_clamp}
C {lab_pin.sym} 2620 300 0 0 {name=l146 lab=vbx}
C {lab_pin.sym} 2660 300 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2660 350 0 1 {name=l148 lab=x}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 300 0 0 {name=MYK1
W=4
L=2
nf=1
mult=8
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 420 0 0 {name=MYK2
W=2
L=1
nf=1
mult=8
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 360 0 0 {name=MYK
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2940 240 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2900 300 0 0 {name=l150 lab=yr}
C {lab_pin.sym} 2940 300 0 1 {name=l151 lab=vdd}
C {lab_wire.sym} 2940 360 0 1 {name=l152 lab=yr}
C {lab_pin.sym} 2900 420 0 0 {name=l153 lab=vby}
C {lab_pin.sym} 2940 420 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2940 470 0 1 {name=l155 lab=vby}
C {lab_pin.sym} 3220 310 0 1 {name=l156 lab=y}
C {lab_pin.sym} 3180 360 0 0 {name=l157 lab=vby}
C {lab_pin.sym} 3220 360 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3220 410 0 1 {name=l159 lab=vss_clamp}
T {Tail replica bias} 3440 -840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3480 -700 0 0 {name=MBPT
W=0.5
L=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3500 -730 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 3460 -700 0 0 {name=l302 lab=vcpt}
C {lab_pin.sym} 3500 -700 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 3500 -670 0 1 {name=l304 lab=vcpt}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3480 -560 0 0 {name=MNV
W=1.5
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3500 -590 0 1 {name=l305 lab=vcpt}
C {lab_pin.sym} 3460 -560 0 0 {name=l306 lab=itail}
C {lab_pin.sym} 3500 -560 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 3500 -530 0 1 {name=l308 lab=vss}
