v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist wur_mirror"
template="name=mirror
spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -80 0 -40 {}
L 4 -80 -40 80 -40 {}
L 4 -80 -40 -80 -17.5 {}
L 4 -80 -17.5 -62.5 -17.5 {}
L 4 -80 17.5 -62.5 17.5 {}
L 4 -80 17.5 -80 80 {}
L 4 -62.5 -22.5 -62.5 22.5 {}
L 4 -57.5 -15 -57.5 15 {}
L 4 80 -40 80 -17.5 {}
L 4 80 -17.5 62.5 -17.5 {}
L 4 80 17.5 62.5 17.5 {}
L 4 80 17.5 80 80 {}
L 4 62.5 -22.5 62.5 22.5 {}
L 4 57.5 -15 57.5 15 {}
L 4 -57.5 0 57.5 0 {}
L 4 0 0 0 80 {}
L 4 100 0 120 0 {}
B 5 -82.5 77.5 -77.5 82.5 {name=d0 dir=inout sim_pinnumber=1}
B 5 77.5 77.5 82.5 82.5 {name=d1 dir=inout sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=g dir=in sim_pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=s dir=inout sim_pinnumber=4}
B 5 117.5 -2.5 122.5 2.5 {name=b dir=in sim_pinnumber=5}
P 4 4 -80 -30 -75 -27.5 -75 -32.5 -80 -30 {fill=true}
P 4 4 80 -30 75 -27.5 75 -32.5 80 -30 {fill=true}
T {@name} -110 -110 0 0 0.2 0.2 {}
T {wur_mirror 7:8} -110 -130 0 0 0.2 0.2 {}
T {d0} -75 60 0 0 0.15 0.15 {layer=7}
T {d1} 75 60 0 1 0.15 0.15 {layer=7}
T {g} 5 60 0 0 0.15 0.15 {layer=7}
T {s} 5 -75 0 0 0.15 0.15 {layer=7}
T {b} 105 -15 0 0 0.15 0.15 {layer=7}
