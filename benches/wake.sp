ledrx wake-up from an enable edge with a -40 dBm tone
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
venin enin 0 pulse(0 {vdig} 20n 100p 100p 1 2)
xdriver enin en vdig 0 ledrx_enable_driver

* SOURCE, MACRO AND MIXER
* -40 dBm available from 50 ohm is 6.325 mV peak open-circuit.
vsrc vsrc 0 dc 0 sin(0 6.325m 2.44e9)
rsrc vsrc src 50
xcoil src rfin 0 ledrx_gate_coil
xdut vdd 0 en rfin rfout ledrx
xmixer rfout mg vmix 0 ledrx_mixer

* Without rshunt the extracted cell's operating point failed at ss_cold, gmin and source stepping
* included (see doc/failures.md). It adds 1 pA/V at each node.
* KLU gives the same waveforms as the default solver in about 60% of the time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
* 10 ps step: at 20 ps the tt tone gain came out 0.2 dB low (signoff sim, schematic).
* 300 ns holds the wake-up and the 100 ns final window, so the extracted run stays short.
* When Newton, gmin stepping and source stepping all fail, ngspice's last resort is a transient
* from 0 V. Its default (100 ns steps, the supplies switched on at once) stopped on a time step
* too small at ss_cold on the extracted cell, so here it runs to 3 us in 1 ns steps, long after the
* bias has started. The last argument asks for a 1 us supply ramp, but ngspice 45 switches the
* sources on at once all the same. Nets held only by capacitance keep the charge of that step.
* See doc/failures.md.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save v(en) v(mg) v(xdut.xic.g) v(xdut.xic.fast) v(xdut.xic.vcas)
tran 10p 300n 0 10p
wrdata wake.txt v(en) v(mg) v(xdut.xic.g) v(xdut.xic.fast) v(xdut.xic.vcas)
.endc
.end
