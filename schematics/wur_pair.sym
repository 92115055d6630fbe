v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist wur_pair"
template="name=pair
spiceprefix=X"
}
V {}
S {}
E {}
L 4 -140 0 -100 0 {}
L 4 -100 -10 -80 -30 {}
L 4 -80 -30 -80 -80 {}
L 4 -100 10 -80 30 {}
L 4 -80 30 -80 80 {}
L 4 140 0 100 0 {}
L 4 100 -10 80 -30 {}
L 4 80 -30 80 -80 {}
L 4 100 10 80 30 {}
L 4 80 30 80 80 {}
L 4 110 60 140 60 {}
B 4 -102.5 -20 -97.5 20 {fill=true}
B 4 97.5 -20 102.5 20 {fill=true}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ca dir=inout sim_pinnumber=1}
B 5 -142.5 -2.5 -137.5 2.5 {name=ba dir=in sim_pinnumber=2}
B 5 -82.5 77.5 -77.5 82.5 {name=ea dir=inout sim_pinnumber=3}
B 5 77.5 -82.5 82.5 -77.5 {name=cb dir=inout sim_pinnumber=4}
B 5 137.5 -2.5 142.5 2.5 {name=bb dir=in sim_pinnumber=5}
B 5 77.5 77.5 82.5 82.5 {name=eb dir=inout sim_pinnumber=6}
B 5 137.5 57.5 142.5 62.5 {name=sub dir=inout sim_pinnumber=7}
P 4 4 -80 30 -88.75 27.5 -82.5 21.25 -80 30 {fill=true}
P 4 4 80 30 88.75 27.5 82.5 21.25 80 30 {fill=true}
T {@name} -60 -105 0 0 0.2 0.2 {}
T {wur_pair} -60 -125 0 0 0.2 0.2 {}
T {A} -65 -10 0 0 0.25 0.25 {}
T {B} 52.5 -10 0 0 0.25 0.25 {}
T {ca} -75 -75 0 0 0.15 0.15 {layer=7}
T {ba} -135 -15 0 0 0.15 0.15 {layer=7}
T {ea} -75 65 0 0 0.15 0.15 {layer=7}
T {cb} 75 -75 0 1 0.15 0.15 {layer=7}
T {bb} 135 -15 0 1 0.15 0.15 {layer=7}
T {eb} 75 65 0 1 0.15 0.15 {layer=7}
T {sub} 110 45 0 0 0.15 0.15 {layer=7}
