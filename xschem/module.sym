v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 wpair=2.7"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 0 120 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 40 -100 40 -80 {}
L 4 40 80 40 100 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 80 -40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vinp dir=in sim_pinnumber=1}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vrefp dir=in sim_pinnumber=2}
B 5 117.5 -2.5 122.5 2.5 {name=iout dir=out sim_pinnumber=3}
B 5 -122.5 17.5 -117.5 22.5 {name=itail dir=in sim_pinnumber=4}
B 5 -122.5 37.5 -117.5 42.5 {name=icut dir=in sim_pinnumber=5}
B 5 37.5 -102.5 42.5 -97.5 {name=vdd_clamp dir=inout sim_pinnumber=6}
B 5 37.5 97.5 42.5 102.5 {name=vss_clamp dir=inout sim_pinnumber=7}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout sim_pinnumber=9}
T {vinp} -95 -46 0 0 0.2 0.2 {}
T {vrefp} -95 -26 0 0 0.2 0.2 {}
T {iout} 95 -6 0 1 0.2 0.2 {}
T {itail} -95 14 0 0 0.2 0.2 {}
T {icut} -95 34 0 0 0.2 0.2 {}
T {vdd_clamp} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {vss_clamp} 40 64 0 0 0.2 0.2 {hcenter=true}
T {vdd} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} -40 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -100 0 0 0.25 0.25 {}
