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
* When Newton, gmin stepping and source stepping all fail, ngspice's last resort is a transient
* from 0 V. Its default (100 ns steps, the supplies switched on at once) stopped on a time step
* too small at ss_cold on the extracted cell, so here it runs to 3 us in 1 ns steps, long after the
* bias has started. The last argument asks for a 1 us supply ramp, but ngspice 45 switches the
* sources on at once all the same. Nets held only by capacitance keep the charge of that step.
* See doc/failures.md.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save v(mg)
tran 10p 252n 0 10p
wrdata compression.txt v(mg)
.endc
.end
