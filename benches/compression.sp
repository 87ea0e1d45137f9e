ledrx input compression with a tone stepped from -40 to 0 dBm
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
venin enin 0 {vdig}
xdriver enin en vdig 0 ledrx_enable_driver

* SOURCE, MACRO AND MIXER
* 21 steps of 2 dB, 12 ns each, from -40 dBm available (6.325 mV peak open-circuit).
bsrc vsrc 0 v = 0.63246*pow(10, (-40 + 2*min(floor(time/12n), 20))/20)*sin(2*pi*2.44e9*time)
rsrc vsrc src 50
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
save v(mg)
tran 10p 252n 0 10p
wrdata compression.txt v(mg)
.endc
.end
