ledrx start-up after a slow supply ramp against an enable edge
.param vdd=1.2
.param vdig=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND ENABLE
* Macro a wakes with its supply, ramped over 4 us with en already high. Macro b has its supply
* from the start and wakes on an en edge at 1 us.
* The ramp is two hundred times the bias start-up time (under 20 ns), so it is still quasi-static.
vdd_a vdd_a 0 pwl(0 0 4u {vdd})
vdd_b vdd_b 0 {vdd}
vdig vdig 0 {vdig}
vmix vmix 0 {vdd}
venin_a enin_a 0 {vdig}
venin_b enin_b 0 pulse(0 {vdig} 1u 100p 100p 1 2)
xdriver_a enin_a en_a vdig 0 ledrx_enable_driver
xdriver_b enin_b en_b vdig 0 ledrx_enable_driver

* SOURCES, MACROS AND MIXERS
rsrc_a src_a 0 50
xcoil_a src_a rfin_a 0 ledrx_gate_coil
xdut_a vdd_a 0 en_a rfin_a rfout_a ledrx
xmixer_a rfout_a mg_a vmix 0 ledrx_mixer
rsrc_b src_b 0 50
xcoil_b src_b rfin_b 0 ledrx_gate_coil
xdut_b vdd_b 0 en_b rfin_b rfout_b ledrx
xmixer_b rfout_b mg_b vmix 0 ledrx_mixer

* A 1 ns step with reltol 1e-4 carries macro b through the fall of fast at every corner;
* 10 ns steps collapsed there (see doc/failures.md).
* Without rshunt the extracted cell's operating point failed at ss_cold, gmin and source stepping
* included (see doc/failures.md). It adds 1 pA/V at each node.
* KLU gives the same waveforms as the default solver in about 60% of the time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save i(vdd_a) i(vdd_b)
tran 5n 6u 0 1n
meas tran iramp avg i(vdd_a) from=5u to=6u
meas tran iedge avg i(vdd_b) from=5u to=6u
let ibias_ratio = iramp/iedge
let iramp_ma = -1e3*iramp
let iedge_ma = -1e3*iedge
echo "iramp_ma = $&iramp_ma"
echo "iedge_ma = $&iedge_ma"
echo "ibias_ratio = $&ibias_ratio"
.endc
.end
