ledrx small-signal gain at 2.44 GHz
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
vsrc vsrc 0 dc 0 ac 1
rsrc vsrc src 50
xcoil src rfin 0 ledrx_gate_coil
xdut vdd 0 en rfin rfout ledrx
xmixer rfout mg vmix 0 ledrx_mixer

* Newton from the zero state hit non-finite values at ss_cold without rshunt (see doc/failures.md).
* It adds 100 pA/V at each node, far below any current measured here. The core-to-replica
* ratio is measured in the headroom bench, because a second bias copy here broke the operating point.
* KLU gives the same figures as the default solver in half the time.
.options method=gear reltol=1e-4 rshunt=1e10 klu
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
* Gear is for that transient alone; under trap it crawled (see doc/failures.md).
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
op
let icore_ma = 1e3*v(xdut.ls_loss)/2.56
echo "icore_ma = $&icore_ma"
echo "mixer_gate_v = $&v(mg)"
let m1_vds_v = v(xdut.xic.x) - v(xdut.s)
echo "m1_vds_v = $&m1_vds_v"

ac lin 241 1.6e9 4.0e9
let av = db(v(mg)/0.5)
meas ac av_db find av at=2.44e9
wrdata ac.txt av
let peak = vecmax(av)
let top = av ge (peak - 1e-6)
let f_peak_ghz = vecmax(top*real(frequency))/1e9
echo "f_peak_ghz = $&f_peak_ghz"
.endc
.end
