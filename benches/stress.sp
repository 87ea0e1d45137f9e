ledrx power-down stress with ledrx_ic at the top level
.param vdd=1.2
.param vdig=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ledrx_ic.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND ENABLE
* Up at 20 ns, down at 400 ns once the bias has settled, and up again at 5.4 us, so the 5 us power-down covers the microsecond recovery of x and the mirror heads.
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vmix vmix 0 {vdd}
venin enin 0 pwl(0 0 20n 0 20.1n {vdig} 400n {vdig} 400.1n 0 5.4u 0 5.4001u {vdig})
xdriver enin en vdig 0 ledrx_enable_driver

* SOURCE, CELL AND MIXER
* ledrx_ic is placed here rather than the macro, so that its inner nets are named from the drawn cell's own instance.
rsrc src 0 50
xcoil src rfin 0 ledrx_gate_coil
xic vdd 0 en rfin s rfout ledrx_ic
xmixer rfout mg vmix 0 ledrx_mixer

* LUMPED COILS
ls s ls_loss 1.672n
rls ls_loss 0 2.56
ld rfout ld_loss 3n
rld ld_loss vdd 4.6

* Without rshunt the extracted cell's operating point failed at ss_cold, gmin and source stepping
* included (see doc/failures.md). It adds 1 pA/V at each node.
* KLU gives the same waveforms as the default solver in about 60% of the time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
* The post step takes the devices and their nodes from the flat listing and the voltages from the raw file.
* nointernals leaves out the compiled models' inner nodes, which are all but 79 of the 3236 vectors.
* 200 ps step limit: with 1 ns the ff_cold run stopped on a time step too small some 30 ns after en rose.
* Last resort for the operating point: 1 ns steps from 0 V to 3 us, because ngspice's default
* 100 ns steps failed at ss_cold (extracted). ngspice 45 ignores the 1 us ramp asked for.
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
set filetype=binary
listing expand > stress_netlist.txt
save nointernals
tran 100p 5.8u 0 200p
write stress.raw

* EN DROPS
* A second run gives venin a new waveform: up at 20 ns, then from 400 ns a drop every 125 ns,
* 0.5 to 10 ns long in 0.25 ns steps. g and vcas are judged 100 ns after each rising edge, at
* least 15 ns before the next drop, against their level just before the first drop.
* The waveform is built here because a second PWL source in the netlist would add its corners
* as breakpoints to the first run.
* 500 ps step limit: with 1 ns or 2 ns, and with reltol=1e-3, the ss_cold run stopped on a time
* step too small at en.
let high = @vdig[dc]
let wave = 0 * vector(6 + 8 * 39)
let wave[2] = 20n
let wave[4] = 20.1n
let wave[5] = high
let drop = 0
while drop < 39
  let at = 6 + 8 * drop
  let fall = 400n + 125n * drop
  let rise = fall + 0.5n + 0.25n * drop
  let wave[at] = fall
  let wave[at + 1] = high
  let wave[at + 2] = fall + 0.1n
  let wave[at + 4] = rise
  let wave[at + 6] = rise + 0.1n
  let wave[at + 7] = high
  let drop = drop + 1
end
alter @venin[pwl] = wave
delete all
save en xic.pd xic.g xic.vcas vdd
tran 100p 5.275u 0 500p
write drops.raw
.endc
.end
