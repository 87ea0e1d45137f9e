ledrx_bias bench: start-up, mirror outputs, boost and power-down current

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx_bias.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vcg cg 0 1.0
vpdb pdb 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1200n 0 1200.1n {vdd} 1700n {vdd} 1700.1n 0 2700n 0 2700.1n {vdd})
vfast fast 0 pwl(0 0 1500n 0 1500.1n {vdd} 1600n {vdd} 1600.1n 0 2700n 0 2700.1n {vdd} 2740n {vdd} 2740.1n 0)

xbias vdd 0 pdb fast irep ledrx_bias

* REPLICA STAND-IN
vmr irep vrep 0
xmr1 xr vrep 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmr2 vrep cg xr 0 sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* Nine more stacks join while fast is high, as the replica's boost fingers do.
xmrb1 xrb vrep sb 0 sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1
xmrb2 vrep cg xrb 0 sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1
xmrsw sb fast 0 0 sg13_lv_nmos w=100u l=0.13u ng=20

* rshunt as in the ac bench: Newton failed at ss_cold without it (see doc/failures.md).
.option method=gear reltol=1e-4 rshunt=1e10 klu

* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save i(vsup) i(vmr) v(vrep)

* OPERATING POINT WITH PD LOW
op
let irep_op_ua = i(vmr)*1e6
echo "irep_op_ua = $&irep_op_ua"

tran 0.05n 2800n 0 0.2n

let irep = i(vmr)*1e6
let isup = -i(vsup)*1e6

* POWER-DOWN CURRENT
meas tran ipd_ua avg isup from=1100n to=1200n

* SETTLED OUTPUTS
meas tran irep_ua avg irep from=1450n to=1500n
meas tran vrep_v avg v(vrep) from=1450n to=1500n
meas tran idd_ua avg isup from=1450n to=1500n

* START-UP
let irep_error = abs(irep/irep_ua - 1)
meas tran t_settle when irep_error=0.1 fall=last from=1200n to=1500n
let startup_ns = (t_settle - 1200.05n)*1e9
echo "startup_ns = $&startup_ns"

* BOOST
meas tran irep_boost_ua avg irep from=1580n to=1600n
let boost_ratio = irep_boost_ua/irep_ua
echo "boost_ratio = $&boost_ratio"
let boost_error = abs(irep/irep_boost_ua - 1)
meas tran t_boost when boost_error=0.05 fall=last from=1500n to=1600n
let boost_ns = (t_boost - 1500.05n)*1e9
echo "boost_ns = $&boost_ns"
let release_error = abs(irep/irep_ua - 1)
meas tran t_release when release_error=0.05 fall=last from=1600n to=1700n
let release_ns = (t_release - 1600.05n)*1e9
echo "release_ns = $&release_ns"

* WAKE WITH FAST HIGH FROM THE START
let wake_error = abs(irep/irep_boost_ua - 1)
meas tran t_wake when wake_error=0.1 fall=last from=2700n to=2740n
let startup_boost_ns = (t_wake - 2700.05n)*1e9
echo "startup_boost_ns = $&startup_boost_ns"
meas tran irep_end_ua avg irep from=2780n to=2800n
.endc

.end
