# ledrx

ledrx is a 2.44 GHz low-noise amplifier hard macro for a duty-cycled Bluetooth Low Energy receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. It is an inductively degenerated cascode with an off-chip gate coil. A constant-gm bias and a replica mirror set the input device's current, and power-down switches on the enable pin let it wake within 150 ns, so the radio can sleep between packets. It drives the gate of a common-source mixer transconductor.

```
 50 ohm -- Lg --|rfin|-- Cb --+-- g -- M1 -- s --| Ls |-- vss
 source (off-chip)            |        | x
                     Rb || TG (fast)   M2 -- vcas -- Ccas      vcas held at vdd by ledrx_pd
                              |        |
                 vrep -- Cdec          d --| Ld || Cd || Rdq |-- vdd
                              |        +------------------------- rfout -> mixer gate
           replica stack M1r under M2r, M2r's gate on vcas
                              |  irep (ten times while fast)
                       constant-gm bias with start-up
 en -- ledrx_pd: en filter, one-shot fast armed by pd, clamp of g, vcas switch, pd/pdb
```

The input device M1 is 32 units of 2 x 2 um fingers at 0.13 um, about 3.7 mA at tt. gm1 Ls / Ct sets the real part of the input, where Ct is Cgs1 plus Cex, so no resistor adds noise. Ls (1.672 nH) and Ld (3 nH) are lumped coils with Q = 10 at 2.44 GHz, and Lg is off-chip, 9.55 nH at Q = 30. While fast is high after en rises, the bias and replica run ten times faster at the same current density and a transmission gate shorts Rb, so the gate reaches its bias before fast falls.

The on-chip cell ledrx_ic (circuits/ledrx_ic.spice) holds the four blocks; the macro ledrx adds the lumped coils. ledrx_ic is drawn by layout/ledrx_ic.py and its leaves' scripts, checked by the kit's DRC and LVS, and extracted with capacitance by `signoff`:

![ledrx_ic, 296 x 81 um](doc/ledrx_ic.png)

## Results

Every figure below comes from `signoff run signoff/ledrx.toml` on commit eca0741 (build/signoff/ledrx), which ran each bench at the five corners of signoff/ledrx.limits.toml and ended SIGNOFF PASS. The macro benches simulate ledrx_ic from its extracted netlist (build/extracted/ledrx_ic.spice, capacitance only), with the lumped coils and the enable buffer around it. signoff's own tables call these rows "schematic", because the kit's enable buffer in the fixture has no layout; each run's cells.spice shows ledrx_ic extracted by Magic. The headroom bench and the block benches (bias, replica, pd, rppd_noise) instantiate the leaves' schematics and say so in their decks, so their figures are schematic figures (review R21). The 30 mismatch samples of av_mismatch are run at tt; the 200 samples of `make mc` at tt are in doc/mismatch.md, and the crossings of the specification's ranges in doc/crossings.md. The datasheet, doc/datasheet.md, gives every figure at every corner with its plots and the model's records.

| Figure | Limit | tt | Worst | Worst at | Bench | Netlist |
|---|---|---|---|---|---|---|
| Av at 2.44 GHz | at least 10 dB | 17.23 dB | 15.89 dB | ss_cold | ac | extracted |
| Av at ss, -40 C, 1.32 V | at least 10 dB | | 16.63 dB | ss_cold, 1.32 V | ac | extracted |
| M1 drain-source voltage | at least 0.30 V | 0.505 V | 0.373 V | ss_hot | ac | extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -25.5 dB | -13.8 dB | ss_cold | sparams | extracted |
| Noise figure, 2.40 to 2.48 GHz | at most 4.0 dB | 1.48 dB | 1.83 dB | ss_hot | noise | extracted |
| Rollett K, 10 MHz to 20 GHz | above 1 | 25.8 | 19.5 | ff_hot | sparams | extracted |
| abs(delta), 10 MHz to 20 GHz | below 1 | 0.9931 | 0.9938 | ss_hot | sparams | extracted |
| Wake-up | at most 150 ns | 48.5 ns | 61.0 ns | ss_hot | wake | extracted |
| Tone gain after wake-up | at least 10 dB | 17.15 dB | 15.72 dB | ss_cold | wake | extracted |
| Fast pulse in the macro | 25 to 90 ns | 47.7 ns | 37.6 / 60.6 ns | ff_cold / ss_cold | wake | extracted |
| Power-down current | at most 2 uA at ff_hot | 0.010 uA | 0.44 uA | ff_hot | supply | extracted |
| Supply power | at most 10 mW at tt | 4.86 mW | 9.14 mW | ff_hot | supply | extracted |
| Start-up current ratio | 0.9 to 1.1 | 1.00 | 1.00 | every corner | startup | extracted |
| Excursion beyond the rails | at most 0.1 V | 0.032 V | 0.037 V | ff_hot | stress | extracted |
| Time over 1.35 V | at most 1 ns | 0 ns | 0.48 ns | ff_hot | stress | extracted |
| M1 saturation margin | at least 50 mV | 298 mV | 155 mV | ss_hot | headroom | leaves' schematics |
| M1r saturation margin | at least 50 mV | 254 mV | 128 mV | ss_hot | headroom | leaves' schematics |
| Bias devices' saturation margin | at least 50 mV | 88.1 mV | 62.9 mV | ss_hot | headroom | leaves' schematics |
| NF, stretch | at most 3.0 dB at tt | 1.48 dB | 1.83 dB | ss_hot | noise | extracted |
| Input P1dB, stretch | at least -22 dBm at tt | -8.83 dBm | -11.16 dBm | ss_hot | compression | extracted |
| Model's Av error | at most 0.5 dB | 0.198 dB | 0.198 dB | tt | model | model against extracted |

`.ci/run` on a clean clone of commit 8452d5e exited 0 in 25.7 minutes on 8 cores and 130.9 CPU-minutes, with 185 tests passed. It ended SIGNOFF PASS for ledrx, with every row above met at the same figures and all three faults caught (the drain coil by row av, the missing Ccas strap by LVS, and Cex tied to d by row model), and SIGNOFF PASS for ledrx_ic (zero DRC errors, LVS match). The spec check of ledrx took 1224 s, and compression at ss_cold remains the longest single run. The power and power-down current rows are judged where the specification states them (tt, and ff_hot at 85 C). The worst power, 9.14 mW at ff_hot, comes from `make corners` on commit 4982e10, whose figures for every row equal those above.

The block benches run on the leaves' schematics and hold rows of the project's own, in the same run:

| Figure | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Bias start-up time | at most 20 ns | 4.42 ns | 8.54 ns | ss_hot | bias |
| Bias boost ratio while fast | 9 to 11 | 9.66 | 9.45 | ss_hot | bias |
| Replica current ratio | 28 to 34 | 30.87 | 33.07 | ff_hot | replica |
| Transmission gate resistance | at most 2 kOhm | 566 ohm | 668 ohm | ss_hot | replica |
| One-shot pulse | 25 to 90 ns | 43.0 ns | 34.0 / 53.9 ns | ff_cold / ss_hot | pd |
| rppd noise over 4kTR | 0.9 to 1.1 | 1.00 | 1.00 | every corner | rppd_noise |

## Model

model/ledrx_ic.va is a behavioural model of ledrx_ic in Verilog-A, compiled by OpenVAF and run by ngspice in the same benches as the transistors, with the lumped coils and the fixture unchanged. It is continuous-time only. Its equations are:

- Input: Cb from rfin to the gate node g, a shunt cg from g to vss (Cgd1 times the Miller factor, junctions and wire), Rb from g to s, the gate resistance rg to the inner gate gi, Ct from gi to s, and cs from s to vss.
- Gain: M1's current I_dq + I_sat tanh((gm v(gi, s) + gmb v(vss, s)) / I_sat) from x to s, the cascode node's capacitance cx, and the cascode passing x's current on to d with gm, all scaled by the enable state. I_sat sets the compression.
- Drain: cd and gd from d to vdd, the drain node's capacitance and the tank's own loss. The coil stays outside.
- Noise: 4kT gamma gm of M1's channel, and the thermal noise of rg, Rb and gd.
- Enable: a node that runs to 2 with a time constant tdelay / ln 2 once en is high, so it passes 1 after tdelay, and a lag of trise behind the smooth step that crossing makes.

The model bench (`python3 -m ledrx.model`, bench model in signoff/ledrx.toml) fits the parameters at each corner from block runs of the extracted cell: the admittance matrix of rfin, s and d from 2.2 to 2.68 GHz and at 1 MHz for the input network, gm, gmb, cx, cd and gd; the drain noise into a short at 2.44 GHz for gamma; a sweep of the source under the drain coil's loss for I_dq and I_sat (the odd part of the current); and an enable transient with no tone for tdelay, the en edge to the end of the boost, and trise. It then runs the ac and noise benches on the transistors and on the model and prints av_error_db, which the model row holds to 0.5 dB, and both noise figures. The model has no path from d back to its input, so its S11 is off by up to 4.4 dB and its K is infinite; its tanh current is odd only and can run negative; and it gives no gain with en low or while fast is high. S11, K, delta and the wake-up are signed off on the transistors only (doc/design_review.rst, review of the model). `make model` runs that bench at every corner, runs the compression and wake benches on the transistors and on the fitted model, and writes doc/model.md. The record there, and doc/linearity.md, were made on the cell of commit 9e41030, before the re-centring, the guard rings and the en filter, and were not made again for the present cell; the model row itself is judged on the present cell in every sign-off run. The model fault ties Cex's bottom plate to d, and with the 29 fF Cex it gives an Av error of 1.61 dB at tt (`signoff sim` of the model bench on a patched copy of commit e6e6dfd). `make linearity` runs the two-tone and blocker tests with the model and writes doc/linearity.md.

## Use

```
make typ        # every bench at tt, macro and block, with its figures
make check      # pytest, then signoff run on every configuration in signoff/
make layout     # draw ledrx_ic into build/layout/
make drc        # the kit's DRC on ledrx_ic (signoff run signoff/ledrx_ic.toml --only drc)
make lvs        # LVS of ledrx_ic against circuits/ledrx_ic.spice
make pex        # extract ledrx_ic and run its ac row on the extracted netlist
make picture    # redraw doc/ledrx_ic.png from the layout
make corners    # every bench at the five corners, as one table (CORES=N cores a bench)
make mc         # 200 mismatch samples of ac, sparams and headroom at tt (CORES=N)
make crossings  # the block, ac, wake and headroom benches at the crossings; writes doc/crossings.md
make model      # fit the model at every corner, compare its P1dB and wake-up with the transistors'; writes doc/model.md
make linearity  # two-tone IIP3 and blocker desensitisation with the model at every corner; writes doc/linearity.md
make datasheet  # doc/datasheet.md and its plots, from the last sign-off run and the records above
make pd_rf_sweep # power-down current against the tone's level at ff_hot (CORES=N)
```

`make tables` sweeps the RF unit device in ngspice, `make size F0=2.44e9` solves the input match and the tank from those tables, `make sparams` prints S11, K and delta at tt, and `make blocks` runs only the block benches (bias, replica, pd and the rppd noise check) at tt. `make corners`, `make mc`, `make crossings`, `make model`, `make linearity` and `make datasheet` run outside CI; `make linearity` takes the fits that `make model` leaves in build/model, and `make datasheet` reads build/signoff/ledrx, build/mc and build/model. Once build/extracted/ledrx_ic.spice exists (`signoff extract signoff/ledrx.toml ledrx_ic`), `signoff sim` runs the macro benches on it; `--schematic` forces the schematic. RF figures from `--schematic` lack the drawn wiring at g (44 fF to s, 43 fF to vss) and rfin (22 fF to vss) that Cex was centred with, so the schematic's input match sits high in frequency (S11 -9.0 dB at tt against -13.5 dB extracted, `signoff sim` on commit a47ddea). make datasheet needs a commit.txt beside each run it reads, which `make check` writes.

## Tools

The project needs ngspice 45, OpenVAF (the model), the IHP SG13G2 kit under PDK_ROOT, KLayout (the layout scripts and the kit's DRC and LVS decks), Python 3 with the packages in requirements.txt, and `signoff`, the sign-off tool installed on the machine. `signoff run` judges each configuration in signoff/ against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. signoff/ledrx.toml signs the macro's rows off with ledrx_ic extracted; signoff/ledrx_ic.toml checks the drawn cell (DRC, LVS, extraction and its av row). The planted faults are patches in tests/faults/ that `signoff run` applies to a copy. signoff/ledrx.toml holds three: a drain coil typed in picohenries, which row av must catch, Cex's bottom plate tied to d, which row model must catch, and the clamp of g narrowed back to a 1 um leakage holder, which row ipd_rf must catch. signoff/ledrx_ic.toml holds one, a missing strap to Ccas in the layout script, which LVS must catch.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | The four blocks (ledrx_bias, ledrx_replica, ledrx_core, ledrx_pd), the on-chip cell ledrx_ic and the macro ledrx with its lumped coils |
| layout/ | The drawing scripts of ledrx_ic and its blocks (KLayout PCells of the kit, placed and wired by hand-written coordinates) and the picture script |
| benches/ | ngspice decks, with the parts outside the macro in benches/fixture.spice |
| ledrx/ | Device tables, sizing, S-parameters, noise figure, envelope, compression, stress, and the corner, crossing and mismatch runners |
| tests/ | pytest of the measurement code, with its inputs in tests/cases/, and the planted faults in tests/faults/ |
| model/ | The Verilog-A model of ledrx_ic |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review, the log of design failures, the mismatch and crossing runs, and the picture of the drawn cell |
