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
* Trapezoidal at 7.5 ps: Gear at 10 ps damped the tone and read the gain 0.18 dB under the ac
* bench at ss_cold, trap at 10 ps 0.05 dB and trap at 7.5 ps 0.04 dB under it (extracted cell,
* see doc/failures.md).
.options method=trap reltol=1e-4 rshunt=1e12 klu
* 300 ns holds the wake-up and the 100 ns final window, so the extracted run stays short.
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save v(en) v(mg) v(xdut.xic.g) v(xdut.xic.fast) v(xdut.xic.vcas)
tran 7.5p 300n 0 7.5p
wrdata wake.txt v(en) v(mg) v(xdut.xic.g) v(xdut.xic.fast) v(xdut.xic.vcas)
.endc
.end
