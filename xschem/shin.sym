v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=shin_psf"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vin dir=in sim_pinnumber=1}
B 5 77.5 -22.5 82.5 -17.5 {name=vinp dir=out sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=icut dir=in sim_pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=5}
T {vin} -55 -26 0 0 0.2 0.2 {}
T {icut} -55 14 0 0 0.2 0.2 {}
T {vinp} 55 -26 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@cell} -50 -10 0 0 0.25 0.25 {}
T {@name} 60 -80 0 0 0.25 0.25 {}
