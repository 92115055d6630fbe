* Transient of wur with only the noise current at br, no RF
* The current is trrandom, Gaussian and held for each step nt, which has the low-frequency density
* of a trnoise source of the same rms and step; trnoise draws differ from run to run, and trrandom
* follows the run's seed.
* The 10 us supply ramp starts the block; the noise of v(bd) - v(br) is read after 1 ms. The run is
* bounded by its stop time and by 200000 time steps.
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
tran 0.1u 7.4m 0 2u
let difference = v(xdut.bd) - v(br)
wrdata noise_tran.dat difference v(out)
.endc
.end
