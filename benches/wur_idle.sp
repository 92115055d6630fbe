* Idle wur: no RF for 32 bit times, with the block's own noise injected at br
* The 10 us supply ramp starts the block, which has 1 ms to settle (the startup row's limit), and
* 32 bit times of 100 us follow, from 1.01 ms to 4.21 ms. The noise current at br (trrandom, as in
* benches/wur_noise_tran.sp, so that it follows the run's seed) is sized from
* the .noise run of the same corner and sample. The run is bounded by its stop time and by
* 200000 time steps.
.param na=0 nt=2u
vdd vdd 0 pwl(0 0 10u {vdd})
vrf rfs 0 0
rrf rfs rf 50
inoise 0 br dc 0 trrandom(2 {nt} 0 {na} 0)
xdut rf out br vdd 0 wur

* KLU, because on the extracted netlist every resistor body hangs on a net that only capacitors touch,
* where the default sparse solver took about six times as long
.option klu

.control
set num_threads=1
option method=gear maxord=1
stop after 200000
tran 0.1u 4.21m 0 2u
let idd = -i(vdd)
wrdata idle.dat v(out) idd v(vdd)
.endc
.end
