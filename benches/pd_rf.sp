ledrx power-down current with a strong tone at the input, ledrx_ic at the top level
.param vdd=1.2
.param vdig=1.2
.param tone_dbm=-5
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx_ic.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vmix vmix 0 {vdd}
venin enin 0 dc 0
xdriver enin en vdig 0 ledrx_enable_driver

* SOURCE, CELL AND MIXER
* The open-circuit peak is sqrt(8 * 50 ohm * P), the EMF whose available power is tone_dbm (0.356 V at -5 dBm).
* ledrx_ic is placed here rather than the macro, so that its inner nets are named from the drawn cell's own instance.
vtone tone 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))} 2.44e9)
rsrc tone src 50
xcoil src rfin 0 ledrx_gate_coil
xic vdd 0 en rfin s rfout ledrx_ic
xmixer rfout mg vmix 0 ledrx_mixer

* LUMPED COILS
ls s ls_loss 1.672n
rls ls_loss 0 2.56
ld rfout ld_loss 3n
rld ld_loss vdd 4.6

* Without rshunt the extracted cell's operating point failed at ss_cold, gmin and source stepping
* included (see doc/failures.md). It adds 1 pA/V at each node.
.options method=gear reltol=1e-4 rshunt=1e12 klu
* The last 50 ns hold exactly 122 periods of the tone, so the charge that the capacitances take
* and return cancels in the average. With 10 ps steps the figure came out 4% lower (ff_hot, extracted).
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save i(vdd) v(xic.g) v(xic.vrep) v(xic.x)
tran 5p 100n 0 5p
meas tran isupply avg i(vdd) from=50n to=100n
meas tran g_peak max v(xic.g) from=50n to=100n
meas tran g_trough min v(xic.g) from=50n to=100n
meas tran vrep_mean avg v(xic.vrep) from=50n to=100n
meas tran x_trough min v(xic.x) from=50n to=100n
let ipd_rf_ua = abs(isupply) * 1e6
let g_peak_mv = g_peak * 1e3
let g_trough_mv = g_trough * 1e3
let vrep_mean_mv = vrep_mean * 1e3
let x_trough_mv = x_trough * 1e3
print ipd_rf_ua g_peak_mv g_trough_mv vrep_mean_mv x_trough_mv
.endc
.end
