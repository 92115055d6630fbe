* MOS filter capacitor at 2.4 GHz, one device against a channel cut into segments
* A quasi-static MOS model puts the whole gate capacitance at the gate terminal. Cutting the
* channel into series devices restores its distributed resistance, so the segmented
* versions show the impedance that the emitter really sees.
.lib cornerMOSlv.lib mos_tt
.param wc=10u lc=53u vg=1.2

* one device
vg1 g1 0 dc {vg} ac 1
xs1 0 g1 0 0 sg13_lv_nmos w={wc} l={lc}

* ten segments
vg10 g10 0 dc {vg} ac 1
xs10a 0 g10 c10a 0 sg13_lv_nmos w={wc} l={lc/10}
xs10b c10a g10 c10b 0 sg13_lv_nmos w={wc} l={lc/10}
xs10c c10b g10 c10c 0 sg13_lv_nmos w={wc} l={lc/10}
xs10d c10c g10 c10d 0 sg13_lv_nmos w={wc} l={lc/10}
xs10e c10d g10 c10e 0 sg13_lv_nmos w={wc} l={lc/10}
xs10f c10e g10 c10f 0 sg13_lv_nmos w={wc} l={lc/10}
xs10g c10f g10 c10g 0 sg13_lv_nmos w={wc} l={lc/10}
xs10h c10g g10 c10h 0 sg13_lv_nmos w={wc} l={lc/10}
xs10i c10h g10 c10i 0 sg13_lv_nmos w={wc} l={lc/10}
xs10j c10i g10 0 0 sg13_lv_nmos w={wc} l={lc/10}

* twenty segments
vg20 g20 0 dc {vg} ac 1
xs20a 0 g20 c20a 0 sg13_lv_nmos w={wc} l={lc/20}
xs20b c20a g20 c20b 0 sg13_lv_nmos w={wc} l={lc/20}
xs20c c20b g20 c20c 0 sg13_lv_nmos w={wc} l={lc/20}
xs20d c20c g20 c20d 0 sg13_lv_nmos w={wc} l={lc/20}
xs20e c20d g20 c20e 0 sg13_lv_nmos w={wc} l={lc/20}
xs20f c20e g20 c20f 0 sg13_lv_nmos w={wc} l={lc/20}
xs20g c20f g20 c20g 0 sg13_lv_nmos w={wc} l={lc/20}
xs20h c20g g20 c20h 0 sg13_lv_nmos w={wc} l={lc/20}
xs20i c20h g20 c20i 0 sg13_lv_nmos w={wc} l={lc/20}
xs20j c20i g20 c20j 0 sg13_lv_nmos w={wc} l={lc/20}
xs20k c20j g20 c20k 0 sg13_lv_nmos w={wc} l={lc/20}
xs20l c20k g20 c20l 0 sg13_lv_nmos w={wc} l={lc/20}
xs20m c20l g20 c20m 0 sg13_lv_nmos w={wc} l={lc/20}
xs20n c20m g20 c20n 0 sg13_lv_nmos w={wc} l={lc/20}
xs20o c20n g20 c20o 0 sg13_lv_nmos w={wc} l={lc/20}
xs20p c20o g20 c20p 0 sg13_lv_nmos w={wc} l={lc/20}
xs20q c20p g20 c20q 0 sg13_lv_nmos w={wc} l={lc/20}
xs20r c20q g20 c20r 0 sg13_lv_nmos w={wc} l={lc/20}
xs20s c20r g20 c20s 0 sg13_lv_nmos w={wc} l={lc/20}
xs20t c20s g20 0 0 sg13_lv_nmos w={wc} l={lc/20}

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let zmag1 = mag(-1/i(vg1))
let zmag10 = mag(-1/i(vg10))
let zmag20 = mag(-1/i(vg20))
let zreal1 = real(-1/i(vg1))
let zreal10 = real(-1/i(vg10))
let zreal20 = real(-1/i(vg20))
print zmag1 zreal1 zmag10 zreal10 zmag20 zreal20
.endc
.end
