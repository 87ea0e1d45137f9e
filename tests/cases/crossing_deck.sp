ledrx deck for the crossing edits
.param vdd=1.2
.param vdig=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
.control
set num_threads=1
op
echo "vdd_v = $&v(vdd)"
.endc
.end
