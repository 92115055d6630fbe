* Capacitance of the two halves of cap_cc
* Both top plates carry the same test signal, so the coupling between them draws no current,
* and the bottom plates and sub are at ground.
xdut a1 0 b1 0 0 cap_cc
va a1 0 dc 0 ac 1
vb b1 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
let ca_pf = mag(i(va)) / (2 * pi * 1e6) * 1e12
let cb_pf = mag(i(vb)) / (2 * pi * 1e6) * 1e12
let ratio_ab = ca_pf / cb_pf
print ca_pf cb_pf ratio_ab
.endc
.end
