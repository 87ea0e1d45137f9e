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
