ledrx S-parameters with inductive supply leads
.param vdd=1.2
.param vdig=1.2
.param lead_vdd=1n
.param lead_vss=1n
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

* SUPPLY LEADS
* Bond wires from the board's planes to the macro's pins. The source, the gate coil and the
* mixer return to the board's ground, so the vss lead is shared by the input and output loops.
llead_vdd vdd vdd_pin {lead_vdd}
llead_vss vss_pin 0 {lead_vss}

* PORTS, MACRO AND MIXER
* Port 2 keeps the mixer gate at its 0.45 V bias, so the mixer device is on as in the other benches.
vport1 src 0 dc 0 ac 1 portnum 1 z0 50
xcoil src rfin 0 ledrx_gate_coil
xdut vdd_pin vss_pin en rfin rfout ledrx
xmixer rfout mg vmix 0 ledrx_mixer
vport2 mg 0 dc 0.45 ac 0 portnum 2 z0 50

* rshunt as in the ac bench: Newton failed at ss_cold without it (see doc/failures.md).
* KLU gives the same S-parameters as the default solver in a third of the time.
.options method=gear reltol=1e-4 rshunt=1e10 klu
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
* Gear is for that transient alone; under trap it crawled (see doc/failures.md).
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
op
echo "mixer_gate_v = $&v(mg)"
sp lin 2000 10e6 20e9
let Rbase = 50
wrs2p ledrx.s2p
.endc
.end
