* ledrx_replica bench: current tracking, gate switch resistance and boosted charge of g

.param vdd=1.2
.param irepdc=125u
.param fastdc=0 itest=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx_replica.spice
.option method=gear reltol=1e-4 klu

vsup vdd 0 {vdd}

* CONTROL LINES
* Power-down until 5 ns, then enabled with fast high for 40 ns. The .op runs take the dc values.
vpd pd 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vfast fast 0 dc {fastdc*vdd} pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
vfastb fastb 0 dc {(1-fastdc)*vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd})

* BIAS STAND-IN
iirep vdd sirep dc {irepdc*(1+9*fastdc)} pwl(0 0 5n 0 5.1n {10*irepdc} 45n {10*irepdc} 45.1n {irepdc})
virep sirep irep 0

* DEVICE UNDER TEST
xrep vdd 0 irep fast fastb g vcas pd ledrx_replica

* POWER-DOWN SWITCHES
* Stand-ins for ledrx_pd, which drives vcas to vdd while enabled.
xsvcas vcas pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xclvcas vcas pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclg g pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
itg g 0 dc {itest}

* CORE STAND-IN
* M1 and M2 are single ng=64 devices here. Their DC current equals that of 32 unit instances.
xcb g pin cap_cmim w=44.7u l=44.7u
rsrc pin 0 50
xct g s cap_cmim w=13.1u l=13.1u
xccas vcas 0 cap_cmim w=36.5u l=36.5u
xm1 x g s 0 sg13_lv_nmos w=128u l=0.13u ng=64 rfmode=1
xm2 d vcas x 0 sg13_lv_nmos w=128u l=0.13u ng=64 rfmode=1
ls s sl 1n
rls sl 0 1.5
vid vdd vdl 0
ld vdl d 3n

.control
set num_threads=1
save v(g) v(irep) v(vcas) v(x) v(xrep.xr) i(vid) i(virep)

* NORMAL OPERATION
op
set gfinal = $&v(g)
echo "vrep_v = $&v(irep)"
echo "vx_v = $&v(x)"
echo "vxr_v = $&v(xrep.xr)"
let ratio = i(vid)/i(virep)
echo "ratio = $&ratio"

* WAKE-UP CHARGE OF G
* The settling time is the last entry of g into the 5 mV band. g_end_mv shows whether it stayed there.
tran 20p 150n
let gerr = abs(v(g) - $gfinal)
meas tran tin when gerr=5m fall=last from=5n to=150n
let g_settle_ns = (tin - 5n)*1e9
echo "g_settle_ns = $&g_settle_ns"
meas tran gfall find v(g) at=45n
let g_err_mv = abs(gfall - $gfinal)*1e3
echo "g_err_mv = $&g_err_mv"
meas tran gpost find v(g) at=50n
let g_post_mv = abs(gpost - $gfinal)*1e3
echo "g_post_mv = $&g_post_mv"
meas tran gend find v(g) at=150n
let g_end_mv = abs(gend - $gfinal)*1e3
echo "g_end_mv = $&g_end_mv"
meas tran vrepmax max v(irep) from=5n to=45n
echo "vrep_peak_v = $&vrepmax"

* GATE SWITCH RESISTANCE
* A 1 uA test current out of g, first with the gate closed (parallel to Rb), then with Rb alone.
alterparam fastdc=1
alterparam itest=1u
reset
op
let rpar = (v(irep) - v(g))/1u
set rparallel = $&rpar
alterparam fastdc=0
reset
op
let rb_ohm = (v(irep) - v(g))/1u
let tg_ohm = 1/(1/$rparallel - 1/rb_ohm)
echo "rb_ohm = $&rb_ohm"
echo "tg_ohm = $&tg_ohm"

* SUPPLY SWEEP
alterparam itest=0
alterparam vdd=1.08
reset
op
let ratio_1v08 = i(vid)/i(virep)
echo "vx_1v08_v = $&v(x)"
echo "ratio_1v08 = $&ratio_1v08"
alterparam vdd=1.2
reset
op
let ratio_1v20 = i(vid)/i(virep)
echo "vx_1v20_v = $&v(x)"
echo "ratio_1v20 = $&ratio_1v20"
alterparam vdd=1.32
reset
op
let ratio_1v32 = i(vid)/i(virep)
echo "vx_1v32_v = $&v(x)"
echo "ratio_1v32 = $&ratio_1v32"
.endc

.end
