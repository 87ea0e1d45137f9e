# Design failures

Each entry is a failure met while designing, with its cause and fix. Block entries come from the block benches (benches/bias.sp, benches/replica.sp, benches/pd.sp), macro entries from the macro benches, all on the schematic.

## ledrx_bias

- **Start-up took 20 ns.** The detector's pull-up was gated by pd, its sense node started at 0 V, and L = 1 um devices loaded vbn. The injection path is now opened by a series NMOS on pdb instead, the pull-up is always on, and the reference runs at L = 0.5 um. Start-up is 5.6 ns at tt.
- **Power-down current was 0.84 uA at ff_hot.** lv NMOS at L of 0.3 um and more leak 20 to 26 nA/um at ff_hot, against 3.7 nA/um at L = 0.13 um. An NMOS foot switch under the reference, PMOS head switches over the output mirrors and L = 0.2 um boost switches bring it to 0.096 uA.
- **irep moved 14% with vdd.** The lv NMOS output conductance is about 6% per 0.1 V at L = 0.5 um, and a longer L did not help. The reference NMOS and its copies are now cascoded from a two-diode stack, which leaves about 6%.
- **irep fell to 40 uA at ss_cold.** A long-L diode for the cascode bias did not track, and the cascoded NMOS went into triode (VDS 0.06 V). The cascode bias is now a stack of a cascode-density diode over a quarter-density diode.
- **The cascode slowed start-up to 15 ns.** Its bias line charged late, the injector overdrove vbp and vbn overshot. More current into the cascode bias, the reference PMOS back at L = 0.5 um and a wider detector fixed it.
- **irep overshot 50% when fast rose.** The boost legs' drains kick the PMOS gate line. The irep diode now runs 1:1 at 125 uA, which settles the boost in 2.4 ns. A 1 to 2 ns overshoot remains.

## ledrx_replica

- **vcas charged at only 70 uA.** icas and vcasb were joined by the generator's series PMOS alone, so Ccas took 40 ns. A 500 ohm rppd now joins them, with the diodes matched below their own PMOS twins.
- **vrep rose to 1.19 V and g overshot by 0.5 V at wake-up.** The boost cascode gates sat on vcas, which lagged, so the boost stack starved. They now take the icas node, which is up within a few ns. vrep peaks at 0.75 V.
- **g settled in 33 ns.** The 1.5 kOhm transmission gate and the 3.3 pF at g make a 5 ns time constant. The gate was widened to 0.53 kOhm at tt.
- **vrep dipped 60 mV when fast fell.** A 1 um pull-down left the boost cascodes on after irep had dropped. A 4 um pull-down leaves 40 mV at vrep, and g moves 0.8 mV because the transmission gate opens on the same edge.
- **g was 4.6 mV off while fast was high.** The bench's PMOS mirror stand-in boosted 9.6 times, not 10. The block bench now feeds ideal currents.

## ledrx_pd

- **The one-shot did not rearm after a short power-down.** The reset NMOS had its pins in the wrong order, so the timing node discharged only through its resistor, and the pulse after a 200 ns power-down was 38.2 ns against 41.0 ns. With the pins in order (drain on the timing node, gate on pd) both pulses match at every corner.
- **The block bench could not measure.** `.control` commands do not see `.param` values, and `v(a,b)` and `i(vsupply)` were not available there. The thresholds are `.csparam` values, the difference is a `let`, and the supply current is `vsupply#branch`.

## Macro

- **Peak gain fell at 2.37 GHz.** The drain node carries more capacitance than `make size` estimates (the replica and mixer loading and the M2 junctions), so the 1.24 pF of Cd was 85 fF too large. Cd is now 1.15 pF, and the ac bench puts the peak at 2.43 GHz at tt.
- **The startup bench stopped with "timestep too small" where macro b's fast fell.** With 10 ns steps the step collapsed at that edge at some corners and not others: at tt and ss_cold with `reltol=1e-4`, and at ss_hot and ff_hot (then ff_cold with other options) at the default reltol. Each macro alone ran through, and so does the wake bench, which takes 10 ps steps. The startup deck now takes 1 ns steps with `reltol=1e-4`, a 10 us supply ramp and a 12 us run. Runs of the startup deck by hand in copies of the signoff run folders gave ibias_ratio = 1.00 at all five corners, in about 2 minutes each.
- **The operating point failed at ss_cold in the sparams and noise benches.** With the configuration's options gone, those decks ran at the default reltol, and gmin and source stepping both failed at the first `op` (ss, 1.08 V on the macro, 1.32 V on the enable buffer, -40 C). The ac, sparams and noise decks now set `reltol=1e-4` themselves, and `signoff sim` at ss_cold gives S11 -13.4 dB and NF 1.84 dB.

## Review repairs

- **M1 ran in triode with the vcas generator.** The headroom bench gave M1 -9 mV of saturation margin at tt and -38 mV at ss_cold, because the generator's offset put x at 0.15 V. A longer source resistor in the generator raised x, but the icas mirror then left saturation at ss_hot (-32 to -82 mV) and the replica's M2r went into triode at ff_hot. vcas is now driven to vdd by the pd block's PMOS, and the generator and the icas mirror are gone. M1 keeps 160 to 440 mV and M1r 133 to 343 mV at the five corners.
- **The operating point failed at ss_cold.** Newton, gmin stepping, source stepping and the transient operating point all ended in non-finite node voltages in the ac and bias decks. Options that helped (pivrel, nodesets, other rshunt values) stopped helping after any small change to the circuit, and `optran` settled the reference copy in a wrong state (ratio 22 to 65). The decks now set rshunt=1e10, and the ac deck no longer carries a second bias, replica and pd for the current ratio, which the headroom bench now measures. The root cause was not found.
- **Nodes left the rails at power-down.** The stress bench found the boost drain rb 0.16 V above vdd with xsw_r over 1.35 V for 594 ns (ff_cold), the start-up node inj 0.13 V below vss, and the replica nodes xb and xr up to 0.14 V below vss while vrep decayed. rb is held to the head in power-down, xmsu_en is smaller, xb is held on fastb and xr on pd, as x is in the core.
- **headroom_min_mv hid negative margins.** ngspice's compose read a negative value as a subtraction from the one before. The vector is now built element by element.
- **The extracted cell found no operating point at ss_cold in the transient benches.** The clean-clone sign-off run of 721ca6e gave no value for wake, stress and startup at ss_cold. Gmin stepping, source stepping and the transient operating point failed in wake and stress, and startup stopped on a time step too small at the enable buffer when macro b woke. The schematic had converged there, and a search of the extracted netlist found no net without a DC path. As in the ac deck, rshunt made it converge (1e10 and 1e12 both, run by hand in a copy of the wake folder), so the transient decks now set rshunt=1e12, which adds 1 pA/V at a node. The root cause is still not known.
- **The extracted sign-off run took 34 minutes.** The same run took 2061 s for the spec check of ledrx alone, and compression, the longest run, started only after 58 shorter ones. The transient decks now use the KLU solver (a 30 ns wake run by hand gave the same waveforms to eight digits in 32 s against 53 s), the long transients are listed first in signoff/ledrx.toml, and the startup ramp is 4 us, still two hundred times the bias start-up.
- **vbn went 0.108 V below vss for 1 ns at the second wake-up (extracted, ss_cold).** In power-down the foot of the bias mirror floats up to 0.32 V. When pdb turned the foot switch on, the foot's fall coupled vbn down through the mirror's gate capacitance, while xmpd_vbn, on pd, let go of vbn on the same edge. xmpd_vbn now takes pdh, which falls one inverter later, and is 4 um wide. On the schematic at ss_cold vbn's least value went from -0.137 V to -0.039 V. Taking xmpd_vbn's source to the foot instead was tried and dropped: it left vcn 0.17 V above vdd in power-down.
- **The bias devices had less than 50 mV of saturation margin.** The cascode bias stacked a long diode (L = 0.5 um) under a short one, so the cascode sources sat a whole long-channel threshold above the foot: xmpc kept 25 mV at ss_cold, xmn2 13 mV and xmn3 30 mV at ff_hot. The diode is now a short L = 0.13 um device over a triode twin with its gate on vcn; its width trades xmn2 against xmc2 at ss_hot, 1.08 V (0.52 um: 69 and 50 mV, 0.60 um: 51 and 72 mV).
- **xmc2 left saturation at ss_hot with bcs passives (-3 mV).** The design review of the drawn cell ran the bias crossings and found the 0.56 um diode and 8 um reference PMOS left xmc2 no margin there, and the headroom bench gave 56 mV at ss_hot with 10 of 30 mismatch samples under 50 mV. The reference PMOS xmp1 and xmp2 are now 16 um (ng = 4), which lowers vbp's overdrive and lifts vbp, xmpc is 8 um, the diode pair is 0.58 um, and xr1 is back at 9.7 um (irep 125.2 uA at tt). The drawn row holds the three PMOS as one twelve-finger device with dummies at both ends, ordered A A B B C C B B A A so that all three share one centroid (the first drawing, A B B A A C C B B A, left xmp1 0.44 um and xmpc 0.88 um off xmp2's centroid). The headroom bench gives 88.1 (tt), 79.6 (ss_cold), 62.9 (ss_hot), 109.2 (ff_cold) and 96.1 mV (ff_hot) on the schematic, and a sweep of the crossings leaves xmpc, xmc2, xmn2 and xmn3 at least 60 mV; xmc3, the replica's cascode, keeps 28 mV at ss_hot with bcs passives (see doc/crossings.md).
- **The operating point still failed at ss_cold in some runs of the extracted cell.** With rshunt in every deck, 2 of 30 mismatch samples of the ac bench at ss_cold (samples 23 and 25) and then the nominal sparams run at ss_cold gave no value: Newton, gmin stepping, source stepping and ngspice's transient operating point all failed, and the last one stopped on a time step too small. Which run failed moved with any small change: without KLU samples 23 and 25 converged but sample 29 ran past 600 s; nodesets on the enable logic (en, pd, pdb, fast, fastb, vcas) made all 30 samples converge but the nominal ac and sparams runs at ss_cold fail; rshunt=1e9 converged but moved av_db by 0.06 dB. In a copy of the failing nominal ac run, replacing xr1 (the bias reference's rppd) by an ideal resistor let plain Newton converge in 1 s, and a transient of our own from 0 V, with the supplies ramped over 1 us by PWL sources, reached the same operating point as Newton (g within 1 uV), so the circuit has one operating point there and the failure is in ngspice's path to it from an all-off start. ngspice's last resort, the transient operating point, switches the supplies on at once and takes 100 ns steps. The decks now set `optran 1 1 1 1n 3u 1u`, which keeps Newton, gmin and source stepping first and makes the last resort a transient to 3 us in 1 ns steps. Its last argument asks for a 1 us supply ramp, but the design review of the drawn cell showed with an RC probe that ngspice 45 switches the sources on at once all the same; in a copy of the ac run at ss_cold forced onto that transient, every net with a DC path matched Newton within 0.1 uV and av_db moved by 0.006 dB, while four nets held only by capacitance kept up to 0.19 V from the step. With it the ac bench gave all 30 mismatch samples at ss_cold (signoff sim, extracted) and the nominal sparams run at ss_cold gave S11 -12.44 dB. `make corners` then found the noise bench at ss_cold, which runs the default solver, failing the same way: the transient itself crawled under the trapezoidal rule (a copy ran over 10 minutes without ending) and stopped on a time step too small. With method=gear, which acts only on that transient in the small-signal decks, a copy of the run found each operating point through it in about 4.5 minutes, and the noise deck no longer runs a separate `op` before `.noise`; `signoff sim` then gave NF 1.53 dB at ss_cold in 4.1 minutes.
- **The extracted input match sat low in frequency.** The drawn wiring adds 42 fF from g to s and 52 fF from g to vss, so with Cex at 92 fF the extracted S11 minimum lay at 2.41 GHz at tt and 2.30 GHz at ss_cold, where the band's worst S11 was -12.4 dB. Sweeping Cex in copies of the extracted sparams runs put the tt minimum at 2.43 GHz for 7.4 um, 2.44 GHz for 7.2 um and 2.45 GHz for 7.0 um squares. Cex is now a 7.2 um square (78 fF), which gives a band worst of -25.6 dB at tt, -13.8 dB at ss_cold and -15.6 dB at ff_hot in those copies; a 6.8 um square would balance ss_cold and ff_hot at -14.7 dB but centres tt at 2.46 GHz.
- **`.ci/run` exited with 2 after every check had run.** The line that prints the CPU time named an awk array `system`, which is a built-in function in the machine's awk, so awk stopped on a syntax error and `set -e` ended the script. The arrays are now `user_time` and `system_time`; the clean-clone run of 2013600 had taken 107.6 CPU-minutes. The next clean-clone run then printed 0.0 minutes, because `times` in a pipe runs in a subshell that has no children. It now writes to a file first.

## Model

- **The first small-signal fit missed the block runs by 5.4 %.** With only gm from the inner gate to s, the fit could not hold both Y31 and Y32: driving s gave 37.0 mS at d where driving rfin gave 29.3 mS, because the source also moves M1's bulk, and the drain current lagged by 7.6 degrees where the fit gave 3.8 degrees, because part of M1's current charges x instead of reaching d. A transit-time lag on gm alone left 5.0 %. The model now has gmb on v(vss, s) and the cascode node x with its capacitance, passed on to d by M2 at gm, and the fit misses the record by 0.6 to 1.0 % (rms, relative) at the five corners.
- **The enable fit read a delay of 1.1 ns at tt.** The supply current spikes to 2.8 mA when en rises, above the 1.4 mA of the boost, so the fall after the largest value was the spike's. The boost level is now the 90th percentile of the current beside the drain after the drain current has risen, and the delay ends where that current last falls through halfway to its final value (47.95 ns at tt).
- **The block deck lost its quiescent current.** A vector made after `op` was gone once the `ac` runs had made their own plots, so `alter` of the load's supply failed. The source sweep now runs straight after `op`, before the admittance runs.
- **A Ccas ten times too small did not fail the model row.** With vcas no longer an AC ground, the transistors' Av went from 17.23 to 17.39 dB at tt and the refitted model followed within 0.05 dB, because the fit absorbs the change into cx and gm. The model fault now ties Cex's bottom plate to d, which the model's structure cannot represent (4.47 dB at tt).
- **The two-tone products moved by 2.5 dB with the time step.** At a 20 ps step ngspice's error control varied the step, and the model's third-order products at tt moved by 2.5 dB. `make linearity` now holds the step at 5 ps and fails a run that gives a figure unless 99 % of its steps are the full step; a known third-order chain run through the same sources and windows reads its IP3 within 0.02 dB.
- **The datasheet first took every macro row for a schematic figure.** signoff's values.csv marks a row "schematic" when any cell that its bench holds has no layout, and the kit's enable buffer in the fixture has none, so every macro row read "schematic" although ledrx_ic was extracted. The datasheet now reads the netlist of each run from its cells.spice.
- **The model's own runs of `make model` found no include files.** `make model` passes the relative folder build/model, and ngspice runs inside each run folder, so the header, the model's macro and the compiled model were not found from there. The records module now resolves its output folder to an absolute path before it writes any deck.
- **The replica bench could not take its current from the bias leaf.** To judge the gate switch at the corner's own current (60 uA at ss_cold, not the stand-in's 125 uA), the bias leaf was made to drive the replica bench. At ss_cold with vdd 1.2 V its operating point came out with no current (ratio 1.33, tg_ohm 0.53 ohm), and a fixed 60 uA stand-in put the ratio at 37 at ff_hot. The bench keeps its 125 uA stand-in, and the gate switch in its real operating point is covered by the wake bench on the extracted cell (review F1).

## Both views, the drawn core and power-down at the limits

- **The first drain straps doubled the cascode node's capacitance.** Via1 and Metal2 along the whole length of every M1 drain and M2 source strip raised x to s from 20.6 to 50 fF and d to x from 19.7 to 52 fF, and K at tt fell from 25.8 to 13.1. Each strip now takes its Via1 and Metal2 only over the 0.8 um at its exit end (x to s 20.6 fF, d to x 21.6 fF, K 24.3).
- **The second gate bar coupled g to x.** A Metal3 jumper in every gap of M1 and an x strap 0.26 um from the second gate bar put 14.3 fF from g to x. The jumpers are now every four units and the strap sits 3.3 um away (7.5 fF).
- **The guard ring crowded the gate line.** Its south band sat 0.18 um from the 2 um gate line, under the 0.22 um that M1.e asks beside a wide line, and at 0.23 um it still added about 6 fF from g to vss. It now runs 1.4 um below the line.
- **The layout's width probe lost its band.** The 1 nm probe band vanished at gdstk's default 1 nm precision and reported a missing strip. The band is 4 nm and the precision 0.1 nm.
- **LVS failed with Cb's bottom plate on rfin** until the schematic line became `xcb g rfin`, since cap_cmim's first terminal is its top plate. The model fault's patch quotes that line and was moved with it.
- **Moving Cb's plate moved the match down.** With Cb's bottom plate on rfin and the ring drawn, rfin gained 16 fF and the extracted S11 minimum moved from 2.45 to 2.39 GHz at tt (S11 -18.9 dB), and to 2.19 GHz on the heavy view (S11 -9.9 dB, -7.0 dB at ss_cold). Sweeps of Cex, the gate coil and Ls in copies of the sparams runs (both views, every corner) found that the spread of the S11 minimum over corners and views stays near 400 MHz whatever share of Ct is Cex (3.6 to 7.2 um squares), so a larger MIM share does not lower the sensitivity here. The spread is centred instead: Cex is a 4.4 um square and Lg 9.55 nH, which leaves the worst S11 in band at -10.9 dB on both ends (extracted ff_hot, heavy ss_cold). A larger Ls (1.85 nH) deepened the heavy ss_cold match but cost 0.3 to 0.5 dB of gain for 0.4 dB of S11, and was dropped.
- **Shrinking Cex opened a TopMetal1 notch.** The 4.4 um capacitor's plate no longer covered the gate stack's pad, which left a 1.61 um notch (TM1.b asks 1.64 um). A TopMetal1 fill joins the stack and the plate.
- **The wake bench read the tone gain 0.18 dB low at ss_cold.** Gear at 10 ps damps a 2.44 GHz tone: 15.72 dB against the ac bench's 15.89 dB on the extracted cell. Gear at 5 ps gave 15.83 dB in 608 s of CPU, trap at 10 ps 15.84 dB in 331 s, and trap at 7.5 ps 15.85 dB in 361 s (runs of the wake deck at ss_cold, outside signoff, with the extracted cell). The deck now integrates with trap at 7.5 ps. At tt it reads 17.02 dB against the ac bench's 17.04 dB.
- **The en drops took four times the stress run.** Added to the first transient at its 200 ps limit they took 856 CPU-s at tt against 219 s, so the drops run in a second transient with only en, pd, g, vcas and vdd saved. A second PWL source in the netlist added its corners as breakpoints to the first run (31118 against 30448 points at ss_cold), so the drop waveform is built in the control section. At ss_cold the drop run stopped on a time step too small with 1 and 2 ns step limits, and with reltol 1e-3, so it runs at a 500 ps limit and reltol 1e-4.
- **A trial drop waveform drove en to 3 V.** ngspice's `vector(n)` counts up from 0 rather than holding zeros. The waveform now starts from `0 * vector(n)`; no figure was taken with the wrong one.
- **The first LVS of the en filter merged late with vdd.** The filter resistor's east via stack sat on the Metal2 vdd strap at the end of the PMOS section. The resistor now sits 3 um further west.
- **The first filter resistor was too long.** At 69 um it gave a filter time of 5.4 to 8.8 ns (pd bench, schematic). At 48 um it gives 3.84 to 6.46 ns there and 4.25 to 7.20 ns on the extracted cell.
- **The RF-in-power-down deck crawled with the old clamp.** With the 1 um clamp, step control held pd_rf to about 2.5 ps steps (8.7 CPU-minutes at ff_hot). With the 8 um clamp it takes about 3.3 minutes. 10 ps steps moved the figure by 4 %, so the deck keeps 5 ps and reltol 1e-4.
- **The pulse gate first took pdb.** With the timer reset on en, every fall of en would then have given a fast pulse of 3 to 5 ns before pd asserted, so the gate takes en itself.
- **The ring check first read "no" for both rings.** The merge used by the other layout figures (grow then shrink by 1 nm with mitred joins) left a 2 nm notch where a ring's west side meets the vss rail, and the band's Metal1 came out 0.0012 um² short. The connectivity check merges each metal with a plain union and compares areas to within 1e-4 um².
- **An arming latch for the one-shot was tried and dropped (review G2).** To stop an en drop shorter than T_f from firing a fresh fast pulse, the timer's sense gate became one NOR of a latch set by pd and cleared when the timer expires (6 devices). It removed the dip after a 2 ns drop at tt (0.03 dB against 2.77 dB, extracted), but a runt pd just past T_f at ss_cold peaked at 0.6 to 0.7 V, half opened the g clamp and did not set the latch, so g was 10.27 mV off 100 ns after a 7.52 ns drop (row glitch_error, limit 10 mV), and the en-drop transient at ff_cold stopped on a time step too small where the latch clears. A first version with a NAND3 and an inverter (10 devices) did not fit the switch row. Setting the latch from a high-threshold inverter on the filter node was found on the schematic to arm from a 0.38 V pd peak, but was not built. The circuit keeps the reset from en without the latch, and the pd bench prints the pulse that a 2 ns drop fires (glitch_pulse_ns).
