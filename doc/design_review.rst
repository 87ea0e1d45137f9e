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
     - Re-centre Cex on the extracted gate capacitance.
     - Row s11 on the extracted netlist at every corner.
     - Not run. ledrx_ic is not drawn yet, so the row is judged on the schematic.

Review of the first cut and of the revised circuit
--------------------------------------------------

The first cut was reviewed on the schematic (R11 to R17), its netlists were read (R23 to R27), and
the plan for the drawn cell and the model was read (R18 to R22). The revised circuit, with vcas
driven to vdd, was then reviewed by runs (V1 to V3). Figures come from ``signoff sim`` at one
corner at a time unless the row says otherwise.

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
     - vcas is driven to vdd, so x sits at vdd less VGS2. The generator could not reach 50 mV at
       ss_cold without leaving the icas mirror's compliance at ss_hot.
     - Rows m1_vds (ac, at least 0.30 V), m1_margin and m1r_margin (headroom, schematic).
     - Schematic: M1 160 to 440 mV, M1r 133 to 343 mV. Open for the bias devices: xmpc 25 mV at
       ss_cold, xmn2 13 mV and xmn3 30 mV at ff_hot.
   * - R12
     - No operating point at ss, -40 C, 1.32 V.
     - Breaks every small-signal row there
     - rshunt=1e10 in the small-signal and bias decks, and no second bias copy in the ac deck.
       The root cause was not found (doc/failures.md).
     - Row av_ss_cold_1v32.
     - Schematic: 16.6 dB. Extracted: 17.1 dB.
   * - R13
     - vcas was the slow node of the wake-up.
     - Margin on wake
     - vcas charges to vdd through the pd block's PMOS in 2 to 6 ns.
     - Row wake; the wake bench prints vcas_error_mv; the pd bench prints vcas_settle_ns.
     - Schematic: wake 35 to 55 ns, vcas error under 1 mV. Extracted at tt: 48.6 ns.
   * - R14, R15
     - Compression and gate error tests could not catch a factor of 2 or a sign.
     - Test gap
     - Typed amplitudes, a lagging test amplifier, signed gate and vcas errors.
     - pytest.
     - 96 passed.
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
     - Schematic: mu1_min 1.005 at tt.
   * - R18
     - Inner probes are lost after extraction.
     - Breaks ac rows once drawn
     - x is a port of ledrx_core; the stress bench places ledrx_ic at its own top level.
     - The ac and stress benches on the extracted netlist.
     - Extracted at tt: m1_vds 0.505 V, stress 0.04 V.
   * - R19
     - CI time of the extracted cell.
     - Risks every landing
     - Wake cut to 300 ns; .ci/run prints its CPU time.
     - .ci/run.
     - Not yet read from a whole run.
   * - R20, R22
     - Model input shunt; model fault inside the model's structure.
     - Model
     - Left for the model.
     - The model row and its fault.
     - Not built.
   * - R21
     - Block benches stay schematic after the switch.
     - Labelling
     - The headroom and block benches instantiate the leaves and say so.
     - Labels.
     - Done in the decks.
   * - R23 to R26
     - Mirror sources above vdd, x below vss, slow pd edge, dgb below vss.
     - Reliability
     - Mirror gates pulled to the head, own head driver, rb, x, xr and xb held, twin leg removed.
     - Rows stress_excursion and stress_overvoltage; the pd bench with its real gate loads.
     - Schematic: at most 0.076 V and 0.55 ns at the five corners.
   * - R27
     - The irep copy's drain sat 0.14 V below the diode's.
     - Minor
     - The copy's cascode is twice as wide. vcn was not raised, because xmpc has only 25 mV at ss_cold.
     - Headroom bench.
     - Open: xmn3 30 mV at ff_hot.
   * - V1
     - The ac deck found no operating point at ss_cold after the revision.
     - Breaks av at a corner
     - As R12.
     - Rows av and m1_vds at ss_cold.
     - Schematic: 16.07 dB.
   * - V2
     - headroom_min_mv hid negative margins (compose).
     - Medium
     - Vector built element by element.
     - Headroom bench at ff_hot.
     - Prints 13.2 mV, xmn2's margin.
   * - V3
     - Bias devices under 50 mV (xmn2, xmn3, xmpc).
     - Medium
     - Not fixed yet.
     - Headroom bench.
     - Open.
