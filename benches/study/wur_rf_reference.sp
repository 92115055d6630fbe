* wur at 2.4 GHz and on the simulation carrier against the carrier bench, typical corner
* Is the -25 dBm detector figure of a 2.4 GHz transient within 0.2 mV of VT ln I0(A/VT) from the
* deck's own .ac, and does reltol = 1e-6 move it by less than 0.1 mV against 1e-5? The same deck
* gives the figure on the simulation carrier at the pattern bench's derated amplitude.
* wur_rf_reference.py writes wur_probed.spice (build/wur.spice with 0 V sources at the pair's
* collectors and bases) into each run folder, and sets reltol, the largest step, the stop time
* and the number of points with -D tolerance=, step=, span= and points=. -D carrier= and
* amplitude= (Hz and V peak, open circuit) move the source off 2.4 GHz and -25 dBm.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
.param frequency=2.4g power_dbm=-25
.param amplitude={sqrt(8*50*1e-3*pow(10, power_dbm/10))}
.include wur_probed.spice

vdd vdd 0 dc {vdd}

* Switch the carrier on at t = 0 from the operating point, since the sine starts at zero
vrf rfs 0 dc 0 ac 1 sin(0 {amplitude} {frequency} 0 0 0)
rrf rfs rf 50
xdut rf out br vdd 0 wur

.control
set num_threads=1
if $?tolerance eq 0
  set tolerance=1e-5
end
if $?points eq 0
  set points=2400
end
if $?span eq 0
  set span=1m
end
if $?step eq 0
  set step=20p
end
option reltol=$tolerance
set filetype=binary

* Move the source to another carrier and amplitude when both are given
if $?carrier eq 0
  set carrier=2.4e9
else
  alter @vrf[sin] = [ 0 $amplitude $carrier 0 0 0 ]
end

* Solve the operating point with no RF
op
let idd_a = -i(vdd)
let ic_driven = i(v.xdut.vmd)
let ic_replica = i(v.xdut.vmr)
let ib_driven = i(v.xdut.vbd)
let ib_replica = i(v.xdut.vbr)
let bd = v(xdut.bd)
let br = v(br)
let e = v(xdut.e)
let vb = v(xdut.vb)
wrdata reference_op.dat idd_a ic_driven ic_replica ib_driven ib_replica bd br e vb

* Read the junction amplitude per volt of source at the carrier
ac lin 1 $carrier $carrier
let junction = mag(v(xdut.bd) - v(xdut.e))
let zin = v(rf)/(-i(vrf))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata reference_ac.dat junction zin_re zin_im

* Run the transient, stopped by points well before span, because the step that is shortened to
* land on the stop time upsets the averages of the last period
save v(xdut.bd) v(br) v(xdut.e) v(xdut.vb) i(v.xdut.vmd) i(v.xdut.vmr) i(v.xdut.vbd) i(v.xdut.vbr)
save v(xdut.cxd) v(xdut.cxr)
stop after $points
tran $step $span 0 $step
write reference_tran.raw

* Log the options and the cost
option
rusage all
.endc
.end
