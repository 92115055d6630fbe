v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=rb
cell=wur_rb
spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -60 -40 -30 {}
L 4 -40 -30 -50 -25 {}
L 4 -50 -25 -30 -15 {}
L 4 -30 -15 -50 -5 {}
L 4 -50 -5 -30 5 {}
L 4 -30 5 -50 15 {}
L 4 -50 15 -30 25 {}
L 4 -30 25 -40 30 {}
L 4 -40 30 -40 60 {}
L 4 40 -60 40 -30 {}
L 4 40 -30 30 -25 {}
L 4 30 -25 50 -15 {}
L 4 50 -15 30 -5 {}
L 4 30 -5 50 5 {}
L 4 50 5 30 15 {}
L 4 30 15 50 25 {}
L 4 50 25 40 30 {}
L 4 40 30 40 60 {}
L 4 60 0 80 0 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=a1 dir=inout sim_pinnumber=1}
B 5 -42.5 57.5 -37.5 62.5 {name=a2 dir=inout sim_pinnumber=2}
B 5 37.5 -62.5 42.5 -57.5 {name=b1 dir=inout sim_pinnumber=3}
B 5 37.5 57.5 42.5 62.5 {name=b2 dir=inout sim_pinnumber=4}
B 5 77.5 -2.5 82.5 2.5 {name=sub dir=inout sim_pinnumber=5}
T {@name} -60 -90 0 0 0.2 0.2 {}
T {@cell} -60 -110 0 0 0.2 0.2 {}
T {A} -25 -10 0 0 0.2 0.2 {}
T {B} 10 -10 0 0 0.2 0.2 {}
T {a1} -35 -55 0 0 0.15 0.15 {layer=7}
T {a2} -35 45 0 0 0.15 0.15 {layer=7}
T {b1} 35 -55 0 1 0.15 0.15 {layer=7}
T {b2} 35 45 0 1 0.15 0.15 {layer=7}
T {sub} 60 -15 0 0 0.15 0.15 {layer=7}
