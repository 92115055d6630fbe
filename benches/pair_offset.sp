* Delta VBE of hbt_abba2 at equal collector currents
* Each side is diode-connected and fed 3.2 nA, 0.4 nA a unit as in the detector,
* so the difference of the two base voltages is the pair's offset.
vdd vdd 0 {vdd}
xdut ca ca 0 cb cb 0 0 hbt_abba2
ia vdd ca 3.2n
ib vdd cb 3.2n

.control
set num_threads=1
op
let dvbe_mv = (v(ca) - v(cb)) * 1000
let vbe_mv = v(ca) * 1000
print dvbe_mv vbe_mv
.endc
.end
