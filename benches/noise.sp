ledrx noise figure from 2.40 to 2.48 GHz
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
* The source resistor is named for the post step, which rescales its share to 290 K.
vsrc vsrc 0 dc 0 ac 1
rsrc vsrc src 50
xcoil src rfin 0 ledrx_gate_coil
xdut vdd 0 en rfin rfout ledrx
xmixer rfout mg vmix 0 ledrx_mixer

* rshunt as in the ac bench: Newton failed at ss_cold without it (see doc/failures.md).
* The default solver is kept here, because KLU breaks .noise.
.options method=gear reltol=1e-4 rshunt=1e10
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
* Gear is for that transient alone; under trap it crawled (see doc/failures.md).
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
noise v(mg) vsrc lin 9 2.40e9 2.48e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rsrc
.endc
.end
