Design review
=============

The plan was reviewed before circuit work by reading and hand calculation. Each finding below was
fixed in the plan, and each has a test or run that covers it. The status column names the run that
was looked at and whether the figure came from the schematic, the model or an extracted layout. ``signoff run``
is the whole run that ``.ci/run`` made on a clean clone of commit 30a7675.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The drain tank had no capacitor. Ld = 2 nH with about 0.2 pF at d resonated near 8 GHz and
       left 31 ohm at 2.44 GHz, costing 7.7 dB.
     - Breaks av
     - Cd (cap_cmim) from d to vdd, sized by ``make size`` and trimmed on the ac bench. Ld is
       3 nH and Rdq 150 ohm, for a tank Q of 2.5.
     - Row av at every corner; the ac bench prints f_peak_ghz.
     - Schematic, ``signoff run``: av met at all five corners, peak at 2.43 GHz at tt.
   * - R2
     - The match ignored the pad and the Miller capacitance of Cgd1 at the gate. The pin saw
       34 + j73 ohm (S11 -3.5 dB).
     - Breaks s11
     - ``make size`` solves Ls and Lg for 50 ohm at the source plane with the pad, the Miller
       capacitance, Cb and the junctions at g.
     - Row s11 at every corner; ``make size`` prints its own S11 beside the sparams bench.
     - Schematic, ``signoff run``: s11 met at all five corners.
   * - R3
     - The fast phase could not charge the gate on 100 uA before the pulse ended. Wake-up came
       to 155 ns at tt and 380 ns at ss_cold.
     - Breaks wake
     - Ten times the bias, replica and vcas current while fast is high, at the same current
       density, and Cdec down to 0.5 pF.
     - Row wake at every corner; the wake bench prints gate_error_mv when fast falls.
     - Schematic, ``signoff run``: wake met at all five corners.
   * - R4
     - An NMOS switch across Rb keeps 1/20000 of its conductance at ss_cold, and g stopped near
       0.5 V.
     - Breaks wake
     - A transmission gate with a local fastb, sized for 2 kOhm or less at vrep at ss_cold.
     - Row wake at ss_cold; the replica bench prints tg_ohm.
     - Schematic, replica bench: 545 ohm at ss_cold.
   * - R5
     - A start-up that senses zero current conducts in power-down, which is exactly that state.
     - Risks ipd
     - pd opens the start-up's injection path through a series NMOS on pdb.
     - Row ipd at ff_hot; row startup at every corner.
     - Schematic, ``signoff run``: ipd and startup met.
   * - R6
     - A diode-connected replica does not see M1's drain voltage, and the core current tracked
       vdd by 19 to 36%.
     - Risks av, s11
     - A replica stack M1r under M2r with both cascode gates on vcas.
     - The ac bench prints ratio (core over replica current) at every corner; rows av and s11.
     - Schematic, ``signoff run``: ratio 29.7 to 30.7 against 32 units.
   * - R7
     - The kit's gate resistance appears only with rfmode=1, so .noise left it out. One rfmode=1
       instance adds about 41 ohm.
     - Risks nf, s11
     - rfmode=1 for M1 and M2 in the tables, sizing and schematic, with M1 as 32 instances.
     - Row nf; ``make tables`` prints the unit's gate resistance.
     - Schematic, ``make tables``: 89 ohm a unit, 2.8 ohm for M1. nf met at all five corners.
   * - R8
     - A 50 ohm port at the mixer gate held it near 0 V, so the mixer device was off in .sp.
     - Minor
     - Port 2 keeps the 0.45 V DC level.
     - The sparams and ac benches both print mixer_gate_v.
     - Schematic, ``signoff run``: 0.45 V in both.
   * - R9
     - The wake budget added to 95 ns, not 90 ns, and hid R3.
     - Minor
     - Wake-up is taken as the pulse width plus the ring-up, with the pulse bounded at ff and ss.
     - Row wake at every corner; the pd bench prints tp_ns.
     - Schematic, pd bench: Tp 34.0 ns at ff_cold to 53.9 ns at ss_hot.
   * - R10
     - Extraction adds up to 20% gate capacitance to M1, moving S11 from -16 dB to -11 dB.
     - Risks s11 after layout
     - Re-centre Cex on the extracted gate capacitance. The drawn wiring adds 42 fF from g to s
       and 52 fF from g to vss; Cex went from a 7.8 um to a 7.2 um square (92 to 78 fF), chosen
       by sweeping it in copies of the extracted sparams runs (doc/failures.md).
     - Row s11 on the extracted netlist at every corner.
     - Extracted, ``make corners`` on 4982e10: S11 -25.5 dB at tt (minimum at 2.44 GHz) and
       -13.8 dB at worst (ss_cold); it was -22.6 and -12.4 dB with the 7.8 um square.

Review of the first cut and of the revised circuit
--------------------------------------------------

The first cut was reviewed on the schematic (R11 to R17), its netlists were read (R23 to R27), and
the plan for the drawn cell and the model was read (R18 to R22). The revised circuit, with vcas
driven to vdd, was then reviewed by runs (V1 to V3). ``make corners`` is the run of every bench at the
five corners made on commit 4982e10 with ledrx_ic extracted (build/corners); its block benches and
the headroom bench use the leaves' schematics (R21). ``make crossings`` is the run recorded in
doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - M1 and M1r in triode at ss_cold (-38 and -52 mV), and at tt (-9 mV) as the headroom bench showed.
     - Risks av, nf
     - vcas is driven to vdd, so x sits at vdd less VGS2. The bias cascodes take a short diode over
       a triode twin, and the reference PMOS is 16 um (doc/failures.md).
     - Rows m1_vds (ac, extracted, at least 0.30 V), m1_margin, m1r_margin and bias_margin
       (headroom, at least 50 mV, leaves' schematics).
     - ``make corners``: m1_vds 0.373 V at worst (ss_hot, extracted); bias_margin 62.9 mV at worst
       (ss_hot). ``make crossings``: M1 at least 107 mV, M1r 83 mV, xmpc 66 mV and xmc2 79 mV. Open:
       the replica's cascode xmc3 keeps 35 mV at ss_hot with bcs passives (crossing only), and 2 of
       30 mismatch samples of the headroom bench at ss_hot fall below 50 mV (49.2 mV worst, mean
       62.2 mV, sigma 7.8 mV; ``signoff sim ... headroom --corner ss_hot --samples 30``). No row
       holds the bias margin over mismatch.
   * - R12
     - No operating point at ss, -40 C, 1.32 V.
     - Breaks every small-signal row there
     - rshunt in every macro deck, and ngspice's last resort made a transient to 3 us in 1 ns
       steps under Gear (``optran 1 1 1 1n 3u 1u``). Replacing xr1 by an ideal resistor let plain
       Newton converge, and a transient with PWL supply ramps reached the same point, so the circuit
       has one operating point there and the failure lies in ngspice's path from an all-off start
       (doc/failures.md).
     - Row av_ss_cold_1v32; row nf at ss_cold.
     - ``make corners``, extracted: 16.6 dB. ``make corners`` found the noise bench at ss_cold
       without an operating point before Gear was set; ``signoff sim ... noise --corner ss_cold``
       then gave 1.53 dB, and the clean-clone run of 2013600 gave NF at all five corners.
   * - R13
     - vcas was the slow node of the wake-up.
     - Margin on wake
     - vcas charges to vdd through the pd block's PMOS in 2 to 6 ns.
     - Row wake; the wake bench prints vcas_error_mv; the pd bench prints vcas_settle_ns.
     - ``make corners``, extracted: wake 38.5 to 61.0 ns, vcas error at most 3.7 mV.
   * - R14, R15
     - Compression and gate error tests could not catch a factor of 2 or a sign.
     - Test gap
     - Typed amplitudes, a lagging test amplifier, signed gate and vcas errors.
     - pytest.
     - 97 passed.
   * - R16
     - Decks named the kit's folder.
     - Portability
     - ``.include $PDK_ROOT/...``.
     - The ac deck run by hand with ngspice.
     - Ran, 15.8 dB on the first cut.
   * - R17
     - abs(delta) near 1 at 10 MHz.
     - No fault
     - The sparams post step prints mu1_min.
     - Rows k and delta.
     - ``make corners``, extracted: mu1_min 1.0045 at worst, K 19.5 at worst, abs(delta) 0.9938.
   * - R18
     - Inner probes are lost after extraction.
     - Breaks ac rows once drawn
     - x is a port of ledrx_core; the stress bench places ledrx_ic at its own top level.
     - The ac and stress benches on the extracted netlist.
     - ``make corners``, extracted: m1_vds 0.373 to 0.636 V, stress 0.027 to 0.037 V.
   * - R19
     - CI time of the extracted cell.
     - Risks every landing
     - Wake cut to 300 ns, KLU in the transient decks, long transients listed first; .ci/run prints
       its CPU time.
     - .ci/run.
     - Clean clone of 8452d5e, with the model bench and its fault: 25.7 minutes on 8 cores, 130.9
       CPU-minutes; the longest run is compression at ss_cold (extracted). The clean clone of
       8b8722f, before the model, took 20.5 minutes and 102.6 CPU-minutes.
   * - R20
     - Model input shunt.
     - Breaks model
     - cg, a capacitance from the model's gate node to vss, fitted with the rest of the input
       network from the block runs' admittance matrix.
     - Row model at every corner.
     - Clean clone of 8452d5e: row model met at all five corners, 0.12 to 0.198 dB, with cg 144
       to 146 fF (``make model``).
   * - R22
     - A model fault inside the model's own parameters cannot fail the model row.
     - Breaks the model fault
     - The fault ties Cex's bottom plate to d (tests/faults/cex_to_drain.patch, schematic and
       layout). The model has no path from d back to its input, so it cannot follow. A Ccas typed
       ten times too small was tried first and moved the model with the transistors (0.05 dB).
     - The third [[fault]] entry, on spec:model.
     - By hand at tt, extracted: the transistors' Av fell to 13.51 dB and the model's rose to
       17.98 dB, an error of 4.47 dB. Clean clone of 8452d5e: the fault was caught.
   * - R21
     - Block benches stay schematic after the switch.
     - Labelling
     - The headroom and block benches instantiate the leaves and say so in their decks, and the
       README's results name the netlist of each figure.
     - Labels.
     - Done in the decks and the README.
   * - R23 to R26
     - Mirror sources above vdd, x below vss, slow pd edge, dgb below vss.
     - Reliability
     - Mirror gates pulled to the head, own head driver, rb, x, xr and xb held, twin leg removed,
       xmpd_vbn on pdh.
     - Rows stress_excursion and stress_overvoltage; the pd bench with its real gate loads.
     - ``make corners``, extracted: at most 0.037 V and 0.48 ns (ff_hot).
   * - R27
     - The irep copy's drain sat 0.14 V below the diode's.
     - Minor
     - The cascode bias now sets the copies' sources a difference of overdrives above the foot, and
       the copy's cascode is twice as wide.
     - Headroom bench: n2_below_vbn_mv and n3_below_vbn_mv, with no row.
     - Open. ``make crossings``: xmn3's drain sits 43 to 233 mV below vbn, and xmn2's 6 to 214 mV;
       raising vcn further takes margin from xmpc and xmc2 at ss_hot.
   * - V1
     - The ac deck found no operating point at ss_cold after the revision.
     - Breaks av at a corner
     - As R12.
     - Rows av and m1_vds at ss_cold.
     - ``make corners``, extracted: 15.89 dB and 0.386 V.
   * - V2
     - headroom_min_mv hid negative margins (compose).
     - Medium
     - Vector built element by element.
     - Headroom bench at ff_hot.
     - Prints the least margin of the listed devices.
   * - V3
     - Bias devices under 50 mV (xmn2, xmn3, xmpc).
     - Medium
     - Short diode over a triode twin for the cascode bias, 16 um reference PMOS.
     - Row bias_margin.
     - ``make corners``: 62.9 mV at worst (ss_hot). See R11 for the crossing and mismatch cases.

Review of the drawn cell
------------------------

A helper that had no part in the layout tried to break the drawn, checked and extracted ledrx_ic
with runs of its own (D1 to D5). A second helper, new to the work, then tried to break the repairs
(the reference PMOS row, Cex and the operating-point fallback) in twelve runs of its own (E1, E2).
Each fix was then run as named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The headroom bench found no operating point at ss_cold with KLU, and the ac bench none in
       mismatch samples 23 and 25 at ss_cold (extracted).
     - Breaks rows at ss_cold
     - As R12: a 1 ns step transient under Gear as ngspice's last resort.
     - Rows bias_margin and av_mismatch at ss_cold.
     - ``make corners``: headroom ran at all five corners. With Cex at 7.8 um and that last resort,
       all 30 ac samples at ss_cold converged (14.54 dB at worst).
   * - D2
     - With the 8 um reference PMOS, the headroom bench gave 56 mV at ss_hot, and 10 of 30
       mismatch samples fell below 50 mV (38.8 mV worst).
     - Margin
     - Reference PMOS 16 um, xmpc 8 um, diode pair 0.58 um, xr1 9.7 um.
     - Row bias_margin; 30 samples at ss_hot by hand.
     - 62.9 mV nominal; 2 of 30 samples below 50 mV (49.2 mV worst). Open, see R11.
   * - D3
     - xmc2 at -3 mV at ss_hot with bcs passives.
     - Margin
     - As D2.
     - ``make crossings``.
     - xmc2 79 mV, xmpc 66 mV there; xmc3 35 mV stays open.
   * - D4
     - Extracted S11 -12.5 dB at ss_cold against -17.8 dB on the schematic; the match moved down
       by about 80 MHz.
     - Margin on s11
     - As R10: Cex a 7.2 um square.
     - Row s11 on the extracted netlist.
     - ``make corners``: -13.8 dB at worst (ss_cold), -25.5 dB at tt.
   * - D5
     - M1r sits at the row's end slot 33, 26.4 um from the centroid of M1; the M2 row has no end
       dummies; xmp4's columns sit about 0.45 um off xmp3's centroid; the extraction holds
       capacitance only, no wire resistance; the 0.3 um Metal2 lines of irep and headr carry about
       2.1 mA of boost current at ff_hot.
     - Matching, accuracy
     - Not changed. The core-to-replica ratio over mismatch is measured by ``make mc`` (doc/mismatch.md)
       and av_mismatch holds the gain; the boost current flows only while fast is high, 35 to 61 ns
       a wake-up.
     - ``make mc``; row av_mismatch.
     - Open. No run was made with wire resistance (the configuration extracts ``parasitics = "c"``),
       and no electromigration check was run on the boost lines.
   * - E1
     - The twelve-finger reference PMOS row, ordered A B B A A C C B B A, put xmp1's centroid
       0.44 um and xmpc's 0.88 um off xmp2's, from the finger positions in layout/bias.py and the
       gate poly in the GDS. The row drawn before it had xmp1 and xmp2 on one centroid.
     - Matching
     - Ordered A A B B C C B B A A with off dummies on vdd, so all three share the row's centre,
       with one more vbp gate riser.
     - ``make drc`` and ``make lvs``; the clean-clone run.
     - Clean clone of 8b8722f: DRC and LVS pass, and every row but the model's is met with the
       redrawn row (av 15.89 dB at worst, as before).
   * - E2
     - The decks' comments said ``optran``'s last argument ramps the supplies over 1 us. An RC
       probe run by ``optran 0 0 0 1n 3u 1u`` gave exactly the step response (0.99995 V at 3 us,
       where a ramp gives 0.99969 V), so ngspice 45 switches the sources on at once.
     - Wrong rationale
     - The comments and doc/failures.md now say so. Forcing the ac run at ss_cold onto that
       transient matched Newton within 0.1 uV on every net with a DC path and moved av_db by
       0.006 dB; four nets held only by capacitance kept up to 0.19 V from the step.
     - signoff's note on the noise bench at ss_cold, which takes that fallback.
     - Open as a note: the noise figure at ss_cold comes from the fallback's operating point.

Review of the drawn cell before the model
-----------------------------------------

Before the model was built, a third helper with no part in the layout compared the extracted cell
with the schematic at all five corners (ac, sparams and noise), read the wiring capacitance of g, s,
d, x and vcas, the placement of M1r, and the wake-up waveforms at tt and ss_cold, in runs of its
own on commit 63022f8. The extracted and schematic figures agreed where they should: DC figures
within 0.1 %, S12 2.5 dB lower on the extracted cell, 0.14 fF from d to g, and vcas 28 dB below d at
2.44 GHz. Its four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The replica bench feeds a fixed 125 uA, while the bias gives 60.4 uA at ss_cold and 216 uA
       at ff_hot. At 60.4 uA the gate switch reads 1218 ohm (not 583 ohm) and g takes 35.4 ns to
       come within 5 mV. In the extracted macro at ss_cold g is within 5 mV 41.3 ns after en and
       fast falls at 60.6 ns, a margin of 1.47 where the plan asks for two.
     - Risks replica_tg and wake
     - None in the circuit. A bias leaf driving the replica bench found a zero-current operating
       point at ss_cold with vdd 1.2 V, and a fixed 60 uA put the ratio at ff_hot at 37, so the
       bench keeps its stand-in. The wake bench runs the real bias on the extracted cell at every
       corner, and a 1 dB envelope error needs about 40 mV at g, against 3 mV when fast falls.
     - Row wake and gate_error_mv of the wake bench, extracted, at every corner (-2.61 to -5.15 mV
       in ``make model`` on 9e41030, with the corrected error_at).
     - Open. The margin of two is not met at ss_cold (1.47 extracted, 1.24 schematic). A wider
       gate switch (32 um) did not help (40.1 ns); a longer pulse at ss would.
   * - F2
     - ``error_at`` in ledrx/envelope.py took a plain mean of the samples within a period of the
       fast edge, where ngspice takes 0.5 ps steps. At ss_cold it printed gate_error_mv -6.33 mV on
       the extracted cell, where the time-weighted level before the edge is -2.14 mV, and +1.33 mV
       on the schematic.
     - Wrong figure
     - Both means are now taken over time, and over the period that ends at the edge.
     - tests/test_envelope.py: a record with 0.5 ps steps and a 200 mV spike at the edge, in both
       signs.
     - Fixed in 9e41030. The gate errors in doc/crossings.md came from the old code.
   * - F3
     - ``--schematic`` runs a detuned input. Cex was cut for 42 fF of drawn g-s wiring that the
       schematic lacks, so schematic S11 is -14.7 dB at tt and -10.85 dB at ff_hot, against -25.5
       and -15.6 dB extracted, and schematic Av is 0.3 to 0.6 dB lower.
     - Labelling
     - The README says that RF figures from ``--schematic`` lack that wiring.
     - README.
     - Open: the passive crossings in doc/crossings.md were run on the schematic and were not rerun
       on the extracted cell.
   * - F4
     - The one-shot is 10 to 12 % longer on the extracted cell (47.71 against 43.18 ns at tt, 60.64
       against 54.02 ns at ss_cold), and row pd_pulse judged only the leaf schematic.
     - Margin on pd_pulse
     - Row pd_pulse_macro on wake.fast_width_ns (25 to 90 ns), which runs on the extracted cell.
     - Row pd_pulse_macro at every corner.
     - Clean clone of 8452d5e: 37.58 (ff_cold) to 60.64 ns (ss_cold), extracted.

Review of the model
-------------------

A fourth helper, new to the work, tried to break the Verilog-A model and its fit on commit aafe535,
with the fits of ``make model`` and runs of its own: the sparams, ac, noise, wake and compression
benches on the model and on the extracted cell, twelve scattered starts of the fit, and a second
enable edge. Mu1, the Av error over the band (0.10 to 0.23 dB) and the absence of events were found
sound. Its eight findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - MR1
     - The model has no path from d back to its input. Its S12 is zero and K infinite, and its
       worst S11 in band is off by -0.89 to +4.35 dB (optimistic by 0.89 dB at ss_cold). The
       records' own Y matrices with Y13 and Y23 set to zero give the same shift.
     - Model accuracy
     - None. A fitted reverse capacitance would let the model follow the planted fault (Cex on d);
       S11, K and delta are signed off on the transistors only.
     - The sparams rows on the extracted cell.
     - Open, stated in the README's model section.
   * - MR2
     - The fit accepted an unphysical minimum. One of twelve starts at tt reached rg 1.6 uohm, cs
       2.5e-5 fF and rb 10.1 kOhm with a misfit of 0.0479, under the limit of 0.05, and row model
       still passed (0.344 dB).
     - Risks model
     - A bounded fit (rg at least 0.5 ohm, cs at least 10 fF, rb within 20 % of its 1 MHz
       estimate, the rest within a factor of 30 of the hand guess), a misfit limit of 0.03, and a
       fit that ends on a bound fails.
     - tests/test_model.py: a record with vanishing rg and cs fails on its bounds.
     - Fixed. The five corners' fits are unchanged (within 2e-6), with misfits of 0.0058 to 0.0100.
   * - MR3
     - The enable state stayed on for tdelay after en fell, so the tone took 39.6 ns to fall 3 dB
       (transistors 1.4 ns), and a second edge 60 ns later woke in 17.2 ns (transistors 48.1 ns).
       The model also gives no gain while fast is high, where the transistors give 14.4 dB at tt.
     - Model accuracy
     - The ramp now empties within tclear (0.3 ns) while en is low, so each edge starts from zero.
       No gain level while fast is high was added.
     - tests/test_model.py: en up, down and up, with the state at half 40 ns after each rising
       edge and the current gone within 1.5 ns of the fall.
     - Fixed for the second edge. The boost level is open.
   * - MR4
     - The tanh current is odd only, so it runs negative (idq - I_sat is -4.65 mA at tt) and has
       no even order. At -10 dBm HD2 is -27.1 dBc on the transistors and -43.6 dBc on the model.
     - Model accuracy
     - None. The linearity records rest on the odd part alone and say they come from the model.
     - doc/linearity.md; no transistor two-tone run (about 72 minutes a point).
     - Open.
   * - MR5
     - With en low the model gives no gain at all, where the transistors give -33.1 dB at tt.
     - Model accuracy
     - None.
     - None.
     - Open.
   * - MR6
     - rg tracks 1/gm (rg gm 0.21 to 0.24) and falls with temperature, so it is the channel's
       input resistance rather than the gate's. Its thermal noise puts the model's NF 0.04 to
       0.08 dB above the transistors'.
     - Model accuracy
     - None.
     - The model bench prints both noise figures.
     - Open.
   * - MR7
     - The model fault failed the row through a collapsed fit (rg 36 uohm, cs 5.3 fF).
     - Fault hygiene
     - As MR2. With the bounds the faulted record fits at rg 10.8 ohm and cs 71 fF with a misfit of
       0.0125, and the model still gives 17.75 dB against the transistors' 13.51 dB at tt.
     - The model fault in ``signoff run``.
     - Fixed. Clean clone of 8452d5e: the fault was caught with the bounded fit.
   * - MR8
     - trise sits on its 0.1 ns floor at three corners, because the enable record has no tone and
       a 0.2 ns step.
     - Hygiene
     - None.
     - None.
     - Open. The model's wake-up is within 0.4 to 2.4 ns of the transistors' (doc/model.md).

Review of the drawn cell, the model and the limits
--------------------------------------------------

Three reviewers recomputed the signed-off figures of commit cc16998 by other methods and drove the
macro through enable glitches, strong signals and a second view of the extraction (R28 to R34), and a
fourth read the plan for these repairs and the gain step by hand calculation (P1 to P5). R34 and P1
to P3 belong to the gain step, which is not built yet. Unless a status says otherwise, its figures
come from ``signoff run signoff/ledrx.toml`` in the work tree on commit 1195cf4, which ended
SIGNOFF PASS with every macro bench on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R28
     - signoff's extracted netlist sets pre_layout=0 on every MOS and Magic restores almost none of
       the capacitance that this drops. With pre_layout=1 restored, S11 in band was -7.92 dB at
       ss_cold (limit -8) and the S11 minimum lay at 2.24 GHz at tt.
     - Risks s11, av
     - Bench heavy runs the ac, sparams and noise decks on the netlist with pre_layout=1 on every
       MOS. Cex is a 4.4 um square (29 fF) and the gate coil 9.55 nH, which centre the match between
       the views. A larger share of Ct in Cex was tried (3.6 to 7.2 um squares) and left the 400 MHz
       spread of the S11 minimum unchanged, so it was not taken.
     - Rows heavy_av, heavy_s11, heavy_nf, heavy_k and heavy_delta at every corner; the README
       gives both views.
     - Fixed. Worst S11 in band -10.90 dB extracted (ff_hot), -10.86 dB heavy
       (ss_cold); Av 14.93 dB and NF 2.03 dB at worst on the heavy view.
   * - R29
     - Each M1 drain left through 0.16 um Metal1 at 1.25 mA/um at ff_hot, over the kit's 1 mA/um.
     - Risks reliability
     - M1's drains are strapped as M2's sources, on 0.29 um Metal1 up into a Metal2 x strap, and
       ``make layout`` prints every core-path wire's ff_hot current over its limit.
     - The printed table, with the ff_hot core current from the ac bench on commit 918792b.
     - Fixed. The highest wire is at 68.8 % of its limit (each drain exit on Metal1).
   * - R30
     - M1 and M2 had no guard ring and a gate contacted at one end, while simulated as the kit's RF
       device. Cb's bottom plate put about 22 fF of substrate capacitance on g.
     - Risks nf
     - Strapped ptap rings around the M1 and M2 array and around Cb, a second contacted gate bar on
       M1 and M2, and Cb's bottom plate on rfin (``xcb g rfin``). The match was then re-centred
       (R28).
     - DRC and LVS of ledrx_ic; the connectivity figure of G4.
     - Fixed. DRC clean and LVS match in ``signoff run signoff/ledrx_ic.toml``.
   * - R31
     - An en low of 1 to 1.5 ns at ss_cold did not rearm the one-shot, and the next wake-up took
       about 166 ns.
     - Breaks wake at the limit
     - en's falling edge is filtered (T_f about 5 ns), the timer's reset takes en ahead of the
       filter, and the pulse is armed by pd (G2).
     - Row glitch_error at every corner (stress bench, en dropped for 0.5 to 10 ns in 0.25 ns steps).
     - Fixed. glitch_error at most 3.90 mV (ss_hot); T_f 4.25 to 7.20 ns.
   * - R32
     - A -5 dBm tone at the source in power-down took the supply current to 4.72 uA at ff_hot
       (extracted), as g swung past M1's threshold and vrep was pumped below vss.
     - Breaks ipd in use
     - The clamp of g is 8 um with g on its shared drain (5 fF at g).
     - Row ipd_rf at ff_hot (benches/pd_rf.sp) and the planted fault
       tests/faults/g_clamp_narrow.patch.
     - Fixed. ipd_rf 0.57 uA; the fault is caught. Power-down current reaches 2 uA at about
       +1 dBm (``make pd_rf_sweep`` on 83f50e1).
   * - R33
     - Gear at 10 ps read the wake bench's tone gain 0.14 dB under the ac bench at ss_cold.
     - Minor, measurement
     - Trapezoidal integration at 7.5 ps, chosen from runs at ss_cold (doc/failures.md).
     - The wake bench's comment and the tone-gain row.
     - Fixed. Tone gain 16.52 dB against the ac bench's 16.56 dB at ss_cold, and
       17.68 dB against 17.70 dB at tt.
   * - R34
     - The model is usable only by reading its fitter, and gives no gain during the boost.
     - Minor, model
     - With the gain step: the tt fit as the .va defaults, SI units in the model's table, a
       loading deck in the README, and the boost phase's gain.
     - The model's pytest cases and record.
     - Open. Belongs to the gain step.
   * - Docs
     - doc/mismatch.md said the 30 samples run at every corner, the README counted one fault a
       configuration, the linearity record came from a tree with uncommitted changes, the datasheet
       named no commit for its sign-off run, and nothing stated the supply decoupling.
     - Minor, documents
     - mismatch.md and the README corrected. ``make check`` now writes the commit of each sign-off
       run beside its report, and the datasheet names it. The leads bench gives K with inductive
       supply leads.
     - tests/test_datasheet.py (a run without a readable commit fails); the README's supply-lead table.
     - Partly fixed. The datasheet and the linearity record were not regenerated here, since both
       need ``make mc`` and ``make model`` on the new cell; they still show commit eca0741's cell.
   * - P1
     - Cascode current steering puts the low-gain NF past 6 dB.
     - Breaks a row
     - The gain step uses a switched de-Q of the tank.
     - The low-gain NF rows.
     - Open. Belongs to the gain step.
   * - P2
     - The Miller factor at g differs between the modes.
     - Risks s11
     - Ct centred over both views and both modes.
     - The S11 rows in both modes.
     - Open. Belongs to the gain step.
   * - P3
     - Steering leaves deselected cascodes overstressed.
     - Risks reliability
     - Fixed by P1.
     - The datasheet's statement of the highest high-gain input.
     - Open. Belongs to the gain step.
   * - P4
     - A filter on en alone only moves R31's window while the reset stays on pd.
     - Breaks wake at the limit
     - The reset takes en ahead of the filter and empties the timer within 0.55 to 1.30 ns (pd
       bench), under the shortest T_f.
     - Row glitch_error.
     - Fixed, as R31.
   * - P5
     - The new runs take CI past 200 CPU-minutes.
     - Risks every landing
     - The en drops run in a second transient of the stress bench, the RF-in-power-down deck runs
       at ff_hot only, and the leads bench has no row, so CI does not run it.
     - ``.ci/run``'s printed CPU time.
     - Open. A clean-clone ``.ci/run`` of 0083dca on a quiet machine took 40.7 minutes on 8 cores
       and printed 215.5 CPU-minutes, over the 200 bound and the 30-minute aim (signoff/pending,
       ci-time).

Review of the hardened cell
---------------------------

A fifth helper, new to the work, tried to break commit 798b143 with runs of its own on the
extracted cell: en drops around T_f, tones in power-down at 2.44 and 0.92 GHz, the heavy view at
ss_cold, a copy of the layout without its far gate joins, and the new measurements. It found the
rearm, the clamp and its fault, the re-centred match and the current-density table sound, and
showed four faults.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - signoff/pending still held glitch_error with a reason that no longer held: the en-drop bench
       was written before the filter was merged.
     - Minor, record
     - The row was removed once stress had run at the five corners with the filter.
     - The pending list, printed by ``.ci/run``.
     - Fixed in a47ddea.
   * - G2
     - Every en drop from about 0.8 ns up to T_f emptied the timer without asserting pd, so the
       next rising edge fired a full fast pulse. With a -40 dBm tone and en dropped for 2 ns at tt,
       the gain sat 2.6 to 3.0 dB low for about 50 ns. glitch_error samples g only 100 ns after
       the edge, so no row saw it.
     - Risks gain in use
     - An arming latch set by pd was tried (doc/failures.md). It removed the dip at tt, but a runt
       pd at ss_cold did not set it (glitch_error 10.27 mV) and the en-drop run at ff_cold did not
       converge, so it was dropped. The behaviour is stated in the README.
     - The pd bench's glitch_pulse_ns, the pulse after a 2 ns drop (no row).
     - Open. glitch_pulse_ns is 43.3 ns at tt (pd bench, leaves' schematics): a glitch
       on en shorter than T_f costs the gain for one pulse.
   * - G3
     - glitch_error passed when pd asserted in none of the drops, so a filter longer than 10 ns
       would pass the row without ever exercising the rearm.
     - Minor, measurement
     - ledrx/stress.py fails unless pd asserts in at least three drops, and prints how many did
       and the shortest.
     - tests/test_stress.py: records with one and with no asserting drop fail.
     - Fixed.
   * - G4
     - With all of M1's Metal3 jumpers to the far gate bar and M2's far join removed, DRC and LVS
       still passed: the far bars reach g and vcas through the poly fingers, and the extraction
       has no resistance. The rings likewise tie to vss through the substrate.
     - Minor, verification gap
     - ``make layout`` prints, from the drawn shapes, how many far gate contacts reach g and vcas
       on metal alone and whether each ring's Metal1 reaches vss.
     - tests/test_connectivity.py, which also applies tests/faults/far_gate_jumpers.patch to a copy
       of the layout scripts (64 of 64 falls to 0 of 64).
     - Fixed as a printed figure: 64 of 64, 66 of 66, both rings strapped. signoff cannot judge a
       printed layout figure, so pytest runs that patch.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The README and datasheet named neither the rfin load nor the wake-up tone behind their
       figures, and gave an earlier cell's figures as current.
     - Minor, record
     - Stated where each is read.
     - README, datasheet.
     - Fixed.
