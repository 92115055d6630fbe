* Trip points of wur against the probed difference v(bd) - v(br)
* The supply ramps from 0 V in 10 us, so no DC operating point of the self-biased
* reference is needed. From 0.5 ms bforce servoes br, with a gain that rises to 1 mS at
* 1 ms and stays there, so that v(bd) - v(br) follows
* the sweep, so every forced value is the probed difference itself while bd follows
* br through the shared bias. The sweep spans VT ln(8/7) +- 3 mV, up from 2 ms to
* 7 ms and back from 8 ms to 13 ms, and the post script finds the trips.
* The step is held to 2.5 us: at 20 us the edges of g and gb fell inside one step, and Newton's
* iteration on the PSP devices, which have no voltage limiting in the kit's model, diverged in
* some mismatch samples; at 5 us 3 of 480 samples of two seeds that CI does not use still stopped
* near the rising trip
* (doc/design_review.rst, finding 17).
* Backward Euler and a 0.1 us first step are used because trapezoidal runs stopped
* on a step too small during start-up in some mismatch samples.
vdd vdd 0 pwl(0 0 10u {vdd})
vrf rf 0 0
bforce 0 br i = pwl(time, 0, 0, 0.5m, 0, 1m, 1m, 13m, 1m)*(v(xdut.bd) - v(br) - 8.617333e-5*(temper+273.15)*ln(8/7) - pwl(time, 0, -3m, 2m, -3m, 7m, 3m, 8m, 3m, 13m, -3m))
xdut rf out br vdd 0 wur

* KLU, because on the extracted netlist every resistor body hangs on a net that only capacitors touch,
* where the default sparse solver took about six times as long
.option klu

.control
set num_threads=1
option method=gear maxord=1
tran 0.1u 13m 0 2.5u
let dv_mv = (v(xdut.bd) - v(br))*1000
meas tran e_v find v(xdut.e) at=1.9m
meas tran idd_a avg i(vdd) from=1m to=2m
wrdata offset.dat dv_mv v(out) v(vdd)
.endc
.end
