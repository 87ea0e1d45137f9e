# ledrx

ledrx is a 2.44 GHz low-noise amplifier hard macro for a duty-cycled Bluetooth Low Energy receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. It is an inductively degenerated cascode with an off-chip gate coil. A constant-gm bias and a replica mirror set the input device's current, and power-down switches on the enable pin let it wake within 150 ns with a -40 dBm tone at the source, so the radio can sleep between packets. With a -10 dBm tone present before en rises, the wake-up fails 150 ns at ss_cold. It drives the gate of a common-source mixer transconductor.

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

Every figure below comes from `signoff run signoff/ledrx.toml` on commit 1195cf4 (build/signoff/ledrx), which ran each bench at the five corners of signoff/ledrx.limits.toml and ended SIGNOFF PASS. The macro benches simulate ledrx_ic from its extracted netlist (build/extracted/ledrx_ic.spice, capacitance only), with the lumped coils and the enable buffer around it. signoff's own tables call these rows "schematic", because the kit's enable buffer in the fixture has no layout; each run's cells.spice shows ledrx_ic extracted by Magic. The headroom bench and the block benches (bias, replica, pd, rppd_noise) instantiate the leaves' schematics and say so in their decks, so their figures are schematic figures (review R21). The 30 mismatch samples of av_mismatch are run at tt; the 200 samples of `make mc` at tt are in doc/mismatch.md (on the cell before the re-centring), and the crossings of the specification's ranges in doc/crossings.md.

The RF figures are given on two views of the same extraction. signoff's netlist sets pre_layout=0 on every MOS, which drops the kit's own estimate of each device's contact and metal capacitance, and Magic puts almost none of it back, so that view is light by about a third of M1's Cgd. The heavy view (bench heavy, ledrx/heavy.py) restores pre_layout=1 on every MOS of the same netlist. Silicon lies between the two, so the input match is centred between them. The S11 minimum spreads over about 400 MHz across the corners and both views, and Cex (29 fF) with the 9.55 nH gate coil puts the band's worst S11 near -10.9 dB at both ends of that spread (ff_hot on the extracted view, ss_cold on the heavy view). The match assumes an estimated 100 fF pad and no ESD device at rfin. With the kit's diodevdd_2kv and diodevss_2kv from rfin to vdd and vss beside that pad, the heavy view's S11 fails -8 dB at ss_cold, while the extracted view still meets it there (the sparams deck and the heavy bench's decks with the pair added, run by `signoff sim` at ss_cold outside the repository on commit 444a4a3).

| Figure | Limit | Extracted, tt | Extracted, worst | Heavy view, tt | Heavy view, worst |
|---|---|---|---|---|---|
| Av at 2.44 GHz | at least 10 dB | 17.70 dB | 16.56 dB (ss_cold) | 16.44 dB | 14.93 dB (ss_cold) |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -13.5 dB | -10.9 dB (ff_hot) | -16.1 dB | -10.9 dB (ss_cold) |
| Noise figure, 2.40 to 2.48 GHz | at most 4.0 dB | 1.35 dB | 1.65 dB (ss_hot) | 1.66 dB | 2.03 dB (ss_hot) |
| Rollett K, 10 MHz to 20 GHz | above 1 | 21.1 | 16.3 (ff_hot) | 17.5 | 13.5 (ff_hot) |
| abs(delta), 10 MHz to 20 GHz | below 1 | 0.9931 | 0.9937 (ss_hot) | 0.9932 | 0.9938 (ss_hot) |

The other rows are judged on the extracted view:

| Figure | Limit | tt | Worst | Worst at | Bench | Netlist |
|---|---|---|---|---|---|---|
| Av over 30 mismatch samples | at least 10 dB | | 17.02 dB | tt sample 17 | ac | extracted |
| Av at ss, -40 C, 1.32 V | at least 10 dB | | 17.25 dB | ss_cold, 1.32 V | ac | extracted |
| M1 drain-source voltage | at least 0.30 V | 0.505 V | 0.373 V | ss_hot | ac | extracted |
| Wake-up with a -40 dBm tone at the source (fails at ss_cold with -10 dBm, see below) | at most 150 ns | 49.3 ns | 63.1 ns | ss_hot | wake | extracted |
| Tone gain after wake-up | at least 10 dB | 17.68 dB | 16.52 dB | ss_cold | wake | extracted |
| Fast pulse in the macro | 25 to 90 ns | 49.2 ns | 38.7 / 62.6 ns | ff_cold / ss_cold | wake | extracted |
| Power-down current | at most 2 uA at ff_hot | | 0.48 uA | ff_hot | supply | extracted |
| Power-down current with a -5 dBm tone | at most 2 uA at ff_hot | | 0.57 uA | ff_hot | pd_rf | extracted |
| Supply power | at most 10 mW at tt | 4.86 mW | | | supply | extracted |
| Start-up current ratio | 0.9 to 1.1 | 1.00 | 1.00 / 1.00 | every corner | startup | extracted |
| Excursion beyond the rails | at most 0.1 V | 0.046 V | 0.055 V | ss_cold | stress | extracted |
| Time over 1.35 V | at most 1 ns | 0.00 ns | 0.40 ns | ff_hot | stress | extracted |
| g and vcas error 100 ns after an en drop of 0.5 to 10 ns | at most 10 mV | 2.02 mV | 3.90 mV | ss_hot | stress | extracted |
| M1 saturation margin | at least 50 mV | 298 mV | 155 mV | ss_hot | headroom | leaves' schematics |
| M1r saturation margin | at least 50 mV | 254 mV | 128 mV | ss_hot | headroom | leaves' schematics |
| Bias devices' saturation margin | at least 50 mV | 88.1 mV | 62.9 mV | ss_hot | headroom | leaves' schematics |
| NF, stretch | at most 3.0 dB at tt | 1.35 dB | | | noise | extracted |
| Input P1dB, stretch | at least -22 dBm at tt | -9.52 dBm | | | compression | extracted |
| Model's Av error | at most 0.5 dB | 0.176 dB | 0.176 dB | tt | model | model against extracted |

The wake bench and its rows use a -40 dBm tone. With a -10 dBm tone present before en rises, 150 ns after the edge the envelope at ss_cold is 1.00 dB below its mean from 440 to 490 ns after the edge, and that mean is still rising (0.135 dB above the mean from 340 to 390 ns). The envelope is therefore more than 1 dB below its settled level at 150 ns, and the wake-up fails 150 ns at ss_cold (the wake deck with that tone, run to 500 ns after the edge by ngspice outside the repository on commit 444a4a3, extracted).

The block benches run on the leaves' schematics and hold rows of the project's own, in the same run:

| Figure | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Bias start-up time | at most 20 ns | 4.42 ns | 8.54 ns | ss_hot | bias |
| Bias boost ratio while fast | 9 to 11 | 9.66 | 9.45 / 9.73 | ss_hot / ff_cold | bias |
| Replica current ratio | 28 to 34 | 30.87 | 30.42 / 33.07 | ss_cold / ff_hot | replica |
| Transmission gate resistance | at most 2 kOhm | 566 ohm | 668 ohm | ss_hot | replica |
| One-shot pulse | 25 to 90 ns | 43.7 ns | 34.6 / 55.0 ns | ff_cold / ss_hot | pd |
| rppd noise over 4kTR | 0.9 to 1.1 | 1.00 | | tt only | rppd_noise |

`.ci/run` on a clean clone of commit 1195cf4 (`HOME=$(mktemp -d) bash .ci/run`) exited 0 with 248 tests passed, SIGNOFF PASS for ledrx (34 of 34 spec items, and all three faults caught: the drain coil by row av, Cex tied to d by row model, and the narrowed clamp of g by row ipd_rf) and SIGNOFF PASS for ledrx_ic (zero DRC errors, LVS match, its av row and the missing Ccas strap caught by LVS). The figures above are that run's. It took 38.3 minutes on 8 cores and printed 196.6 CPU-minutes, with a `make typ` sharing the machine. A second clean-clone run, of commit 0083dca on a quiet machine, ended the same way (SIGNOFF PASS on both, every fault caught) in 40.7 minutes and printed 215.5 CPU-minutes. That is over both the 30 minutes that CI aims at and the 200 CPU-minute bound, and it stands in signoff/pending as ci-time. signoff starts the benches in the order of the rows, so the compression run at tt (16.7 minutes) and the stress runs with their en drops (about 11 minutes a corner, 5.6 of them the drops) start some 10 minutes in, and the three faults then run one after another (637 s), the model fault refitting the model at every corner. The power and power-down current rows are judged where the specification states them (tt, and ff_hot at 85 C); `signoff sim` of the supply bench at ff_hot on commit 83f50e1 gave 9.12 mW.

doc/datasheet.md, doc/model.md and doc/linearity.md were generated on the cell of commit eca0741, before the re-centring, the guard rings and the en filter. They need `make mc` and `make model` on the present cell, which were not run here, and are not regenerated yet.

## Power-down at the limits

pd asserts only after en has been low for the filter time T_f, which the stress bench measures on the extracted cell as 4.25 to 7.20 ns over the five corners; en's rising edge reaches pd directly. The timer's reset takes en ahead of the filter and empties the one-shot's capacitor within 0.55 to 1.30 ns (pd bench, leaves' schematics), so whenever pd asserts the timer is already empty and the next rising edge gives a full fast pulse. An en drop shorter than T_f leaves pd low and the macro on, but it empties the timer all the same, so the next rising edge fires a fresh fast pulse. With a -40 dBm tone and a 2 ns drop at tt the gain then sits 2.8 dB low for about 49 ns, with a 1 ns dip of 5.9 dB where fast rises (a copy of the wake deck on the extracted cell, review G2). The pd bench prints that pulse as glitch_pulse_ns (43.3 ns at tt). The stress bench drops en for 0.5 to 10 ns in 0.25 ns steps and holds g and vcas within 3.9 mV of their settled values 100 ns after every rising edge (row glitch_error).

In power-down an 8 um clamp holds g, so a strong signal arriving while the receiver sleeps does not turn M1 on. With a -5 dBm tone at the source the power-down current is 0.57 uA at ff_hot (row ipd_rf). `make pd_rf_sweep` steps the tone from -15 to +5 dBm at ff_hot. On commit 444a4a3 (extracted) the current stays at 0.51 to 0.57 uA up to -5 dBm, is 1.11 uA at 0 dBm and reaches 2 uA at about +1 dBm (5.15 uA at +2.5 dBm). The 0 dBm figure is settled, because means over 24 whole tone periods within the deck's last 50 ns lie between 1.04 and 1.11 uA (the same deck with the supply current written out, run by `signoff sim` outside the repository). From 0 dBm up the transmission gate's NMOS also pumps vrep below vss (-22 mV at 0 dBm, -161 mV at +2.5 dBm).

## Supply leads

The tank returns through vdd and M1's source coil through vss, and the source and the mixer return to the board's ground, so the vss lead is shared by the input and output loops. The leads bench (benches/leads.sp, no row, run with `signoff sim signoff/ledrx.toml leads --at lead_vss=...` on commit e6e6dfd, extracted) puts a coil in each supply lead:

| vdd lead | vss lead | K, tt | K, ss_cold | Least K, five corners | S11 in band, worst |
|---|---|---|---|---|---|
| 1 nH | 1 pH | 7.85 | 10.10 | 6.41 (ff_hot) | -11.7 dB |
| 1 nH | 0.1 nH | 2.33 | 1.95 | 1.95 (ss_cold) | -11.1 dB |
| 1 nH | 0.2 nH | 1.19 | 1.15 | 1.14 (ss_hot) | -10.4 dB |
| 1 nH | 0.3 nH | 1.07 | 1.06 | 1.06 (ss_hot) | -9.8 dB |
| 1 nH | 1 nH | 0.73 | 1.02 | 0.39 (ff_hot) | -6.3 dB |

A bond wire on vdd is harmless and needs no decoupling for stability. The macro's vss must reach the board's ground through 0.2 nH or less (several parallel down-bonds to an exposed pad), or K falls below 1 at the fast corners. A decoupling capacitor across vdd and vss does not help the shared vss lead: with 1 nH on both leads, 100 pF or 20 pF with 2 to 10 ohm in series left K at 0.66 to 0.86 at tt, and an undamped 10 pF or 100 pF resonated with the leads near 1.2 or 0.4 GHz (K below 0), in copies of the sparams deck run outside the repository on the cell before the re-centring. Any on-board decoupling at the pins must therefore be damped.

## The drawn core

M1's and M2's units leave their drains and sources on 0.29 um Metal1 with Via1 and Metal2 up into the straps, and their gate fingers are contacted at both ends, as the kit's rfmode=1 model assumes. A strapped ptap ring on vss surrounds the M1 and M2 array with its dummies, the replica and the boost units, and another surrounds Cb, whose bottom plate is on rfin. `make layout` prints, for every wire on the core's current path, the ff_hot core current it carries (6.38 mA, from `signoff sim signoff/ledrx.toml ac --corner ff_hot` on commit 918792b, extracted) over what the kit's average DC limit allows at its width. The highest is 68.8% of the limit, in each M1 and M2 drain exit on Metal1 (0.199 mA in 0.29 um). The rails are counted as if the coils returned the whole core current along them, which is conservative, since the coils sit outside the cell. LVS sees the far gate bars joined to g and vcas through the poly fingers and the rings tied to vss through the substrate, so `make layout` also prints, from the drawn shapes, how many far gate contacts reach their net on metal alone (64 of 64 for M1, 66 of 66 for M2) and whether each ring's Metal1 reaches vss (both do), review G4.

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

`make typ` draws the cell and runs every bench at tt one after another, which took 45 CPU-minutes on one core on commit a17487e (47.5 minutes of wall time, with a sign-off run sharing the machine). `make pd_rf_sweep` ends with an error by design, because the tones above +1 dBm miss row ipd_rf. `make tables` sweeps the RF unit device in ngspice, `make size F0=2.44e9` solves the input match and the tank from those tables, `make sparams` prints S11, K and delta at tt, and `make blocks` runs only the block benches (bias, replica, pd and the rppd noise check) at tt. `make corners`, `make mc`, `make crossings`, `make model`, `make linearity` and `make datasheet` run outside CI; `make linearity` takes the fits that `make model` leaves in build/model, and `make datasheet` reads build/signoff/ledrx, build/mc and build/model. Once build/extracted/ledrx_ic.spice exists (`signoff extract signoff/ledrx.toml ledrx_ic`), `signoff sim` runs the macro benches on it; `--schematic` forces the schematic. RF figures from `--schematic` lack the drawn wiring at g (44 fF to s, 43 fF to vss) and rfin (22 fF to vss) that Cex was centred with, so the schematic's input match sits high in frequency (S11 -9.0 dB at tt against -13.5 dB extracted, `signoff sim` on commit a47ddea). make datasheet needs a commit.txt beside each run it reads, which `make check` writes.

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
