ledrx_pd enable buffer, one-shot and clamps

.param vdd=1.2
.param vdig=1.2

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include circuits/ledrx_pd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4 klu
.csparam vdd_half={vdd/2}
.csparam vdd_full={vdd}
.csparam vdd_tenth={vdd/10}
.csparam vdd_ninety={0.9*vdd}
.csparam vdig_half={vdig/2}

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* ENABLE
* Up at 100 ns, down at 400 ns, up again after a 200 ns power-down, dropped for 2 ns at 700 ns,
* shorter than the filter at every corner, then down for good at 800 ns.
vstim stim 0 pwl(0 0 100n 0 100.1n {vdig} 400n {vdig} 400.1n 0 600n 0 600.1n {vdig} 700n {vdig} 700.1n 0
+ 702n 0 702.1n {vdig} 800n {vdig} 800.1n 0)
xdriver en stim vdig 0 sg13g2_buf_1

xdut vdd 0 en pd pdb fast fastb g vcas ledrx_pd

* LOADS
xload_fast fast 0 cap_cmim w=11.55u l=11.55u
xload_fastb fastb 0 cap_cmim w=11.55u l=11.55u
* The gates that pd and pdb drive in the bias and the core, with 20 fF of wire on each line
xgate_vbn 0 pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgate_hold 0 pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgate_vbp vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_vpr vdd pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgate_su 0 pdb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xgate_foot 0 pdb 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xgate_pdhn 0 pdb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xgate_pdhp vdd pdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xwire_pd pd 0 cap_cmim w=3.65u l=3.65u
xwire_pdb pdb 0 cap_cmim w=3.65u l=3.65u
xload_g g 0 cap_cmim w=46.9u l=46.9u
xbias_g g vrep 0 rppd w=0.5u l=77.6u b=0
vrep vrep 0 0.65
xload_vcas vcas 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(vdd) en pd pdb fast fastb g vcas vsupply#branch v(xdut.ramp)
tran 20p 2u

* WAKE-UP
meas tran t_en when v(en)=vdig_half rise=1
meas tran t_fast_rise when v(fast)=vdd_half rise=1
meas tran t_fast_fall when v(fast)=vdd_half fall=1
meas tran t_pd when v(pd)=vdd_half fall=1
let gap = v(vdd) - v(vcas)
meas tran t_vcas when gap=5m fall=1
meas tran t_pd_rise when v(pd)=vdd_half rise=1
meas tran t_en_fall when v(en)=vdig_half fall=1
meas tran ramp_at_pd find v(xdut.ramp) when v(pd)=vdd_half rise=1
meas tran t_ramp_empty when v(xdut.ramp)=5m fall=1
meas tran t_pd_fall10 when v(pd)=vdd_tenth fall=1
meas tran t_pd_fall90 when v(pd)=vdd_ninety fall=1
meas tran t_en2 when v(en)=vdig_half rise=2
meas tran t_fast_rise2 when v(fast)=vdd_half rise=2
meas tran t_fast_fall2 when v(fast)=vdd_half fall=2

* SHORT DROP
* The area under fast is read rather than its edges, so that no pulse gives 0 rather than a failed measure.
meas tran glitch_area integ v(fast) from=700n to=798n

* POWER-DOWN, 1 us after en falls
meas tran fast_off max v(fast) from=1.8u to=2u
meas tran g_off avg v(g) from=1.8u to=2u
meas tran vcas_off avg v(vcas) from=1.8u to=2u
meas tran isupply avg vsupply#branch from=1.8u to=2u

let tp_ns = (t_fast_fall - t_fast_rise) * 1e9
let tp2_ns = (t_fast_fall2 - t_fast_rise2) * 1e9
let fast_delay_ns = (t_fast_rise - t_en) * 1e9
let pd_delay_ns = (t_pd - t_en) * 1e9
let vcas_settle_ns = (t_vcas - t_en) * 1e9
let pd_fall_ns = (t_pd_fall10 - t_pd_fall90) * 1e9
let filter_ns = (t_pd_rise - t_en_fall) * 1e9
let ramp_at_pd_mv = ramp_at_pd * 1e3
let reset_ns = (t_ramp_empty - t_en_fall) * 1e9
let fast_off_mv = fast_off * 1e3
let g_clamp_mv = g_off * 1e3
let vcas_clamp_mv = vcas_off * 1e3
let ipd_ua = -isupply * 1e6
let glitch_pulse_ns = glitch_area / vdd_full * 1e9
print glitch_pulse_ns tp_ns tp2_ns fast_delay_ns pd_delay_ns vcas_settle_ns pd_fall_ns filter_ns reset_ns ramp_at_pd_mv fast_off_mv g_clamp_mv vcas_clamp_mv ipd_ua
.endc

.end
