* Current ratio of mirror_p112 at 30 nA
* The diode branch d0 carries 30 nA; d1 and d2 are held at the diode's own voltage,
* so the ratio shows matching and layout alone, not the output conductance.
vdd vdd 0 {vdd}
xdut d0 d1 d2 d0 vdd vdd mirror_p112
iref d0 0 30n
ehold1 h1 0 d0 0 1
vsense1 h1 d1 0
ehold2 h2 0 d0 0 1
vsense2 h2 d2 0

.control
set num_threads=1
op
let d1_d0 = abs(i(vsense1)) / 30e-9
let d2_d0 = abs(i(vsense2)) / 30e-9
print d1_d0 d2_d0
let vgs_mv = (v(vdd) - v(d0)) * 1000
print vgs_mv
.endc
.end
