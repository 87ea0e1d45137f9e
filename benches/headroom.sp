ledrx saturation margin of every device meant to saturate, schematic
.param vdd=1.2
.param vdig=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx_bias.spice
.include circuits/ledrx_replica.spice
.include circuits/ledrx_core.spice
.include circuits/ledrx_pd.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vmix vmix 0 {vdd}
venin enin 0 {vdig}
xdriver enin en vdig 0 ledrx_enable_driver

* LEAVES AS IN LEDRX_IC
* The leaves are instantiated here rather than ledrx_ic, so the device probes below keep
* their schematic names once ledrx_ic is simulated from its extracted netlist.
xbias vdd 0 pdb fast vrep_bias ledrx_bias
virep vrep_bias vrep 0
xreplica vdd 0 vrep fast fastb g vcas pd ledrx_replica
xcore vdd 0 rfin g s d vcas x pd ledrx_core
xpd vdd 0 en pd pdb fast fastb g vcas ledrx_pd
ls s ls_loss 1.672n
rls ls_loss 0 2.56
ld d ld_loss 3n
rld ld_loss vdd 4.6

* SOURCE AND MIXER
rsrc src 0 50
xcoil src rfin 0 ledrx_gate_coil
xmixer d mg vmix 0 ledrx_mixer

* rshunt as in the ac bench: Newton failed at ss_cold without it (see doc/failures.md).
.options method=gear reltol=1e-4 rshunt=1e10 klu
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
* Gear is for that transient alone; under trap it crawled (see doc/failures.md).
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
op

* CORE TO REPLICA CURRENT
let ratio = v(ls_loss)/2.56/i(virep)
echo "ratio = $&ratio"

* MARGINS, VDS LESS VDSS, IN MV
let margin_m1_mv = 1e3*(abs(@n.xcore.xm1_01.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm1_01.nsg13_lv_nmos[vdss]))
let margin_m2_mv = 1e3*(abs(@n.xcore.xm2_01.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm2_01.nsg13_lv_nmos[vdss]))
let margin_m1r_mv = 1e3*(abs(@n.xreplica.xm1r.nsg13_lv_nmos[vds]) - abs(@n.xreplica.xm1r.nsg13_lv_nmos[vdss]))
let margin_m2r_mv = 1e3*(abs(@n.xreplica.xm2r.nsg13_lv_nmos[vds]) - abs(@n.xreplica.xm2r.nsg13_lv_nmos[vdss]))
let margin_mn1_mv = 1e3*(abs(@n.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmn1.nsg13_lv_nmos[vdss]))
let margin_mn2_mv = 1e3*(abs(@n.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmn2.nsg13_lv_nmos[vdss]))
let margin_mc2_mv = 1e3*(abs(@n.xbias.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmc2.nsg13_lv_nmos[vdss]))
let margin_mnc1_mv = 1e3*(abs(@n.xbias.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmnc1.nsg13_lv_nmos[vdss]))
let margin_mnc2_mv = 1e3*(abs(@n.xbias.xmnc2.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmnc2.nsg13_lv_nmos[vdss]))
let margin_mn3_mv = 1e3*(abs(@n.xbias.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmn3.nsg13_lv_nmos[vdss]))
let margin_mc3_mv = 1e3*(abs(@n.xbias.xmc3.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmc3.nsg13_lv_nmos[vdss]))
let margin_mp1_mv = 1e3*(abs(@n.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp1.nsg13_lv_pmos[vdss]))
let margin_mp2_mv = 1e3*(abs(@n.xbias.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp2.nsg13_lv_pmos[vdss]))
let margin_mpc_mv = 1e3*(abs(@n.xbias.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmpc.nsg13_lv_pmos[vdss]))
let margin_mp3_mv = 1e3*(abs(@n.xbias.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp3.nsg13_lv_pmos[vdss]))
let margin_mp4_mv = 1e3*(abs(@n.xbias.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp4.nsg13_lv_pmos[vdss]))
print margin_m1_mv margin_m2_mv margin_m1r_mv margin_m2r_mv margin_mn1_mv margin_mn2_mv margin_mc2_mv margin_mnc1_mv margin_mnc2_mv margin_mn3_mv margin_mc3_mv margin_mp1_mv margin_mp2_mv margin_mpc_mv margin_mp3_mv margin_mp4_mv

* DRAINS OF THE BIAS MIRROR'S COPIES AGAINST ITS DIODE, IN MV (review R27, no row)
let n2_below_vbn_mv = 1e3*(v(xbias.vbn) - v(xbias.n2))
let n3_below_vbn_mv = 1e3*(v(xbias.vbn) - v(xbias.n3))
echo "n2_below_vbn_mv = $&n2_below_vbn_mv"
echo "n3_below_vbn_mv = $&n3_below_vbn_mv"

* Built element by element, because compose reads a negative value as a subtraction. M2r is
* left out: with its gate on vdd and its drain on vrep it runs in triode at tt and the fast
* corners. xmnc1 is left out too: it is the triode half of the vcn diode.
let margins = vector(14)
let margins[0] = margin_m1_mv
let margins[1] = margin_m2_mv
let margins[2] = margin_m1r_mv
let margins[3] = margin_mn1_mv
let margins[4] = margin_mn2_mv
let margins[5] = margin_mc2_mv
let margins[6] = margin_mnc2_mv
let margins[7] = margin_mn3_mv
let margins[8] = margin_mc3_mv
let margins[9] = margin_mp1_mv
let margins[10] = margin_mp2_mv
let margins[11] = margin_mpc_mv
let margins[12] = margin_mp3_mv
let margins[13] = margin_mp4_mv
let headroom_min_mv = vecmin(margins)
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
