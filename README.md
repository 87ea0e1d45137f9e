# ledrx

ledrx is a 2.44 GHz low-noise amplifier hard macro for a duty-cycled Bluetooth Low Energy receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. It is an inductively degenerated cascode with an off-chip gate coil. A constant-gm bias and a replica mirror set the input device's current, and power-down switches on the enable pin let it wake within 150 ns, so the radio can sleep between packets. It drives the gate of a common-source mixer transconductor.

```
 50 ohm -- Lg --|rfin|-- Cb --+-- g -- M1 -- s --| Ls |-- vss
 source (off-chip)            |        |
                     Rb || TG (fast)   M2 -- vcas -- Ccas
                              |        |
                 vrep -- Cdec          d --| Ld || Cd || Rdq |-- vdd
                              |        +------------------------- rfout -> mixer gate
           replica stack M1r under M2r on vcas, vcas generator
                              |  irep, icas (ten times while fast)
                       constant-gm bias with start-up
 en -- ledrx_pd: enable buffer, one-shot fast, clamps of g and vcas, pd/pdb
```

The input device M1 is 32 units of 2 x 2 um fingers at 0.13 um, about 3.7 mA at tt. gm1 Ls / Ct sets the real part of the input, where Ct is Cgs1 plus Cex, so no resistor adds noise. Ls and Ld are lumped coils with Q = 10 at 2.44 GHz, and Lg is off-chip at Q = 30. While fast is high after en rises, the bias, replica and vcas generator run ten times faster at the same current density and a transmission gate shorts Rb, so the gate reaches its bias before fast falls.

## Results

All figures come from the schematic (no layout is extracted yet), from the `signoff run signoff/ledrx.toml` that `.ci/run` made on a clean clone of commit 30a7675, at the five corners of signoff/ledrx.limits.toml, with 30 fixed-seed mismatch samples for av_mismatch. It ended SIGNOFF OPEN, with only the model row failing.

| Figure | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Av at 2.44 GHz | at least 10 dB | 15.8 dB | 14.8 dB | ss_cold | ac |
| Av, 30 mismatch samples | at least 10 dB | | 15.1 dB | tt, sample 4 | ac |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -20.6 dB | -13.4 dB | ss_cold | sparams |
| Noise figure, 2.40 to 2.48 GHz | at most 4.0 dB | 1.79 dB | 2.19 dB | ss_hot | noise |
| Rollett K, 10 MHz to 20 GHz | above 1 | 22.4 | 18.9 | ff_hot | sparams |
| abs(delta), 10 MHz to 20 GHz | below 1 | 0.993 | 0.994 | ss_hot | sparams |
| Wake-up | at most 150 ns | 44.6 ns | 73.8 ns | ss_cold | wake |
| Tone gain after wake-up | at least 10 dB | 15.8 dB | 14.6 dB | ss_cold | wake |
| Power-down current | at most 2 uA at ff_hot | 0.025 uA | 0.22 uA | ff_hot | supply |
| Supply power | at most 10 mW at tt | 4.86 mW | | | supply |
| Start-up current ratio | 0.9 to 1.1 | 1.00 | 1.00 | every corner | startup |
| NF, stretch | at most 3.0 dB at tt | 1.79 dB | | | noise |
| Input P1dB, stretch | at least -22 dBm at tt | -14.1 dBm | | | compression |

The Verilog-A model and its agreement row are not built yet. signoff/pending lists every open item.

## Use

```
make typ      # every bench at tt, macro and block, with its figures
make check    # pytest, then signoff run on every configuration in signoff/
```

`make tables` sweeps the RF unit device in ngspice, `make size F0=2.44e9` solves the input match and the tank from those tables, `make sparams` prints S11, K and delta at tt, and `make blocks` runs only the block benches (bias, replica, pd and the rppd noise check) at tt.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off tool installed on the machine. `signoff run` judges each configuration in signoff/ against the locked limits, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | The four blocks (ledrx_bias, ledrx_replica, ledrx_core, ledrx_pd), the on-chip cell ledrx_ic and the macro ledrx with its lumped coils |
| benches/ | ngspice decks, with the parts outside the macro in benches/fixture.spice |
| ledrx/ | Device tables, sizing, S-parameters, noise figure, envelope and compression |
| tests/ | pytest of the measurement code, with its inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review and the log of design failures |
