v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 40 -100 40 {}
L 4 100 0 140 0 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=rf dir=in sim_pinnumber=1}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out sim_pinnumber=2}
B 5 -142.5 37.5 -137.5 42.5 {name=br dir=in sim_pinnumber=3}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=4}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=5}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {rf} -95 -47.5 0 0 0.2 0.2 {}
T {br} -95 32.5 0 0 0.2 0.2 {}
T {out} 95 -7.5 0 1 0.2 0.2 {}
T {vdd} 5 -77.5 0 0 0.2 0.2 {}
T {vss} 5 62.5 0 0 0.2 0.2 {}
