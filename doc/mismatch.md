# Mismatch at tt

M1 is 32 units and its replica M1r is one unit in the same row, so the core current copies the replica only as well as one unit matches the 32. The av_mismatch row holds Av above 10 dB in each of 30 fixed-seed samples at tt, in CI. `make mc` runs 200 samples of the ac, sparams and headroom benches at tt, outside CI, to see how far Av, S11 and the core-to-replica current ratio spread.

## Results

Every sample uses the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) at 27 C and 1.2 V, with signoff's fixed seeds 1 to 200. The ac and sparams benches simulate ledrx_ic from its extracted netlist (build/extracted/ledrx_ic.spice, capacitance only). The headroom bench, which gives the ratio, instantiates the leaves' schematics, so the ratio is a schematic figure; it divides the core current by the replica current of the same copy, so it is the tracking error of one die.

| Figure | Bench | Netlist | Nominal | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|---|
| Av at 2.44 GHz (dB) | ac | extracted | 17.23 | 17.27 | 0.246 | 16.61, lowest | 162 |
| S11, worst from 2.40 to 2.48 GHz (dB) | sparams | extracted | -25.49 | -24.44 | 1.38 | -20.73, highest | 162 |
| Core-to-replica current ratio | headroom | leaves' schematics | 29.68 | 29.66 | 1.31 | 25.73, farthest from the mean | 152 |

Sigma is the sample standard deviation (n - 1). The nominal column is the run without mismatch, from the same command.

- Every sample meets the av and s11 limits, the worst by 6.6 dB and 12.7 dB. Sample 162 is the worst for both.
- The ratio's sigma is 4.4% of its mean, against 32 units of M1 to one of M1r. The first cut's figure (11%) divided by a second bias copy's current and held both copies' errors.

## Run

The run was made on 2026-12-24 with the two commands of `make mc CORES=4`, on commit 4982e10:

```
signoff sim signoff/ledrx.toml ac sparams headroom --corner tt --samples 200 -j 4 --out build/mc
python3 -m ledrx.mismatch build/mc/spec --samples 200
```

The first took 30 minutes on four cores and left each sample's deck and log in build/mc/spec/BENCH/tt_sample_N. The second reads av_db from each ac run.log, s11_db from each sparams post.log and ratio from each headroom run.log, and fails on a missing sample, a missing or garbled figure, or an ngspice error. Its extremes agree with the range that signoff sim printed for av (16.610 to 17.839 dB).
