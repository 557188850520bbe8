v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=shref_psf"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vtap dir=in sim_pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=vrefp dir=out sim_pinnumber=2}
B 5 -82.5 -2.5 -77.5 2.5 {name=icut dir=in sim_pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=ishift dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
T {vtap} -55 -46 0 0 0.2 0.2 {}
T {icut} -55 -6 0 0 0.2 0.2 {}
T {ishift} -55 34 0 0 0.2 0.2 {}
T {vrefp} 55 -46 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@cell} -50 14 0 0 0.25 0.25 {}
T {@name} 60 -80 0 0 0.25 0.25 {}
