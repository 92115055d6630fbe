* Noise of wur at its no-RF operating point
* A test current at br gives the first stage's gain from v(bd) - v(br) to cd, and the transfer from a
* current at br to v(bd) - v(br), on the grid of the .noise run. The post script refers the noise
* at cd to the input and sizes the trnoise current of the transient benches from it.
vdd vdd 0 {vdd}
vrf rfs 0 0
rrf rfs rf 50
itest 0 br dc 0 ac 1
xdut rf out br vdd 0 wur

.control
set num_threads=1
op
let out_v = v(out)
let idd_a = -i(vdd)
echo "op_out_v = $&out_v"
echo "op_idd_ua = $&idd_a"
ac dec 20 10 10meg
let gain = mag(v(xdut.cd)/(v(xdut.bd) - v(br)))
let transfer = mag(v(xdut.bd) - v(br))
wrdata noise_ac.dat gain transfer
noise v(xdut.cd) itest dec 20 10 10meg
setplot noise1
wrdata noise_out.dat onoise_spectrum
.endc
.end
