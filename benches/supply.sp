ledrx supply power and power-down current
.param vdd=1.2
.param vdig=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vmix vmix 0 {vdd}
venin enin 0 pulse({vdig} 0 300n 100p 100p 10u 20u)
xdriver enin en vdig 0 ledrx_enable_driver

* SOURCE, MACRO AND MIXER
rsrc src 0 50
xcoil src rfin 0 ledrx_gate_coil
xdut vdd 0 en rfin rfout ledrx
xmixer rfout mg vmix 0 ledrx_mixer

* Without rshunt the extracted cell's operating point failed at ss_cold, gmin and source stepping
* included (see doc/failures.md). It adds 1 pA/V at each node.
* KLU gives the same waveforms as the default solver in about 60% of the time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save i(vdd) v(vdd)
tran 1n 1.5u 0 2n
meas tran isupply avg i(vdd) from=200n to=300n
meas tran ileak avg i(vdd) from=1.3u to=1.5u
meas tran vsupply avg v(vdd) from=200n to=300n
let pdc_mw = -1e3*vsupply*isupply
let ipd_ua = -1e6*ileak
echo "pdc_mw = $&pdc_mw"
echo "ipd_ua = $&ipd_ua"
.endc
.end
