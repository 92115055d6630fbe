* Start-up of wur: a 10 us supply ramp, a 100 ms ramp, and a 10 us dip of vdd to 0 V
* The post script benches/wur_startup.py finds, in each of the three, the time from the end
* of the ramp until the block is settled for good: out low, v(xdut.bd) and v(br) within
* 0.5 mV of their final values, and the supply current within 50 % of that of a run that is
* made to start. That run comes first: the bench drives 1 uA into the reference's gate node
* n for the first 50 us, so its supply current does not depend on the block's own start-up
* path. Each run is bounded by its stop time and by 200000 time steps ('stop after'); a run
* that meets the step bound ends early, and the post script fails it.
* A last run holds the reference in its zero-current state at full supply (n at 0 V and p at
* vdd, through 1 mS each) and prints dc_inject_ua, the current that the start-up path drives
* into n there: the path's action at DC, with no help from a ramp.
* Backward Euler and a 0.1 us first step, as in the offset bench, and a 2.5 us step bound: at 20 us
* two runs stopped at fast_hot at 21.5 us, 11.5 us after the 10 us ramp, and at 5 us the same two
* stopped at 20.5 us once the reference resistors were folded for the layout (doc/design_review.rst,
* finding 17).
.param tr=10u td=1 ik=0 hold=0
vdd vdd 0 pwl(0 0 {tr} {vdd} {td} {vdd} {td+1u} 0 {td+11u} 0 {td+21u} {vdd})
vrf rfs 0 0
rrf rfs rf 50
ikick 0 xdut.n pwl(0 0 1u {ik} 50u {ik} 51u 0)
bhn xdut.n 0 i = hold*1m*v(xdut.n)
bhp vdd xdut.p i = hold*1m*(v(vdd) - v(xdut.p))
xdut rf out br vdd 0 wur

* KLU, because on the extracted netlist every resistor body hangs on a net that only capacitors touch,
* where the default sparse solver took about six times as long
.option klu

.control
set num_threads=1
option method=gear maxord=1
stop after 200000
* the run that is made to start
alterparam ik=1u
reset
tran 0.1u 3.01m 0 2.5u
let idd = -i(vdd)
wrdata startup_kick.dat v(out) v(xdut.bd) v(br) idd v(vdd) v(xdut.rs)
* the 10 us ramp
alterparam ik=0
reset
tran 0.1u 3.01m 0 2.5u
let idd = -i(vdd)
wrdata startup_ramp10.dat v(out) v(xdut.bd) v(br) idd v(vdd) v(xdut.rs)
* the 100 ms ramp
alterparam tr=100m
reset
tran 0.1u 103m 0 2.5u
let idd = -i(vdd)
wrdata startup_ramp100m.dat v(out) v(xdut.bd) v(br) idd v(vdd) v(xdut.rs)
* the dip: settled at 2 ms, vdd to 0 V in 1 us, 10 us at 0 V, back up in 10 us
alterparam tr=10u
alterparam td=2m
reset
tran 0.1u 5.021m 0 2.5u
let idd = -i(vdd)
wrdata startup_dip.dat v(out) v(xdut.bd) v(br) idd v(vdd) v(xdut.rs)
* the zero-current state held at full supply
alterparam td=1
alterparam hold=1
reset
tran 0.1u 200u 0 2.5u
meas tran held_n_v find v(xdut.n) at=190u
let dc_inject_ua = 1000*held_n_v
echo "dc_inject_ua = $&dc_inject_ua"
.endc
.end
