* Input network of wur at 2.4 GHz and at the simulation carrier
* The detector is far below its own bandwidth at both carriers, so only the linear input network
* differs between them: Cc, the array's input capacitance, the 50 ohm source and the base-emitter
* capacitance against Cf. .ac at the self-biased operating point gives the junction amplitude
* v(bd) - v(e) per volt of source and the input impedance at both frequencies, and the post
* script turns the amplitudes into the detector's signal.
* The supply is DC, and the post script fails a run whose supply current shows that .op found
* the reference's zero-current state.
vdd vdd 0 dc {vdd}
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
xdut rf out br vdd 0 wur

.control
set num_threads=1
op
let idd_a = -i(vdd)
let vdd_v = v(vdd)
wrdata carrier_op.dat idd_a vdd_v

* Run each carrier as its own one-point .ac, because a two-point linear sweep from 1 MHz to
* 2.4 GHz returned only its first point in ngspice-45. The post script checks both frequencies.
ac lin 1 1e6 1e6
let junction = mag(v(xdut.bd) - v(xdut.e))
let zin = v(rf)/(-i(vrf))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata carrier_sim.dat junction zin_re zin_im
ac lin 1 2.4e9 2.4e9
let junction = mag(v(xdut.bd) - v(xdut.e))
let zin = v(rf)/(-i(vrf))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata carrier_rf.dat junction zin_re zin_im
.endc
.end
