* The reference current of wur in a 100 ms supply ramp at slow_cold
* Does the reference start at DC while the supply rises slowly, and does the start-up
* injector xms carry current on the way? Prints the drain current of the reference's diode
* xm1 and of xms at points of the ramp. The block netlist build/wur.spice comes from `make wur`.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 0
.param vdd=1.08
.include build/wur.spice
vdd vdd 0 pwl(0 0 100m {vdd})
vrf rfs 0 0
rrf rfs rf 50
xdut rf out br vdd 0 wur

.control
set num_threads=1
option method=gear maxord=1
save v(vdd) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xms.nsg13_lv_pmos[ids] i(vdd)
tran 0.1u 103m 0 20u
let m1_na = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e9
let ms_na = abs(@n.xdut.xms.nsg13_lv_pmos[ids])*1e9
let idd_na = -i(vdd)*1e9
meas tran m1_na_at_10ms find m1_na at=10m
meas tran m1_na_at_20ms find m1_na at=20m
meas tran m1_na_at_30ms find m1_na at=30m
meas tran m1_na_at_40ms find m1_na at=40m
meas tran m1_na_at_60ms find m1_na at=60m
meas tran m1_na_at_100ms find m1_na at=100m
meas tran ms_na_peak max ms_na from=1m to=103m
meas tran idd_na_at_103ms find idd_na at=102.9m
.endc
.end
