* Resistance of the two halves of res_abba8
* One volt across each resistor, the other ends and sub at ground.
xdut a1 0 b1 0 0 res_abba8
va a1 0 dc 1
vb b1 0 dc 1

.control
set num_threads=1
op
let ra_kohm = 1 / abs(i(va)) / 1000
let rb_kohm = 1 / abs(i(vb)) / 1000
let ratio_ab = ra_kohm / rb_kohm
print ra_kohm rb_kohm ratio_ab
.endc
.end
