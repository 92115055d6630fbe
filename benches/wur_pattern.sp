* Pattern of wur: the OOK word on the simulation carrier, with the block's own noise at br
* The 10 us supply ramp starts the block with the noise current at br on (trrandom, as in the idle bench,
* sized from the .noise run of the same corner). From 0.81 ms two idle bits follow, then the word
* 0xB27C14DD at 10 kb/s and one idle bit. The post script writes the envelope, the step control,
* the forced current at br and the stop time.
* The carrier is a sine of fixed phase gated by the envelope, so each burst starts where the last one
* would have been.
.param amp=0 fc=1meg na=0 nt=2u
vdd vdd 0 pwl(0 0 10u {vdd})
venv env 0 pwl(0 0 1 0)
brf rfs 0 v = {amp}*sin(6.283185307179586*{fc}*time)*v(env)
rrf rfs rf 50
* Step control while the carrier is on: the decodings take the breakpoints of vgrid, and the margin run
* holds its step to a 16th of a carrier period on its tran card
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1k
iforce 0 br pwl(0 0 1 0)
inoise 0 br dc 0 trrandom(2 {nt} 0 {na} 0)
xdut rf out br vdd 0 wur

* KLU, because on the extracted netlist every resistor body hangs on a net that only capacitors touch,
* where the default sparse solver took about six times as long
.option klu

.control
set num_threads=1
option method=gear maxord=1
stop after 300000
tran 0.1u 4.31m 0 2u
let idd = -i(vdd)
let difference = v(xdut.bd) - v(br)
wrdata pattern.dat v(out) idd v(vdd) difference v(xdut.cd) v(xdut.g)
.endc
.end
