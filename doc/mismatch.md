# Mismatch at tt

M1 is 32 units and its replica M1r is one unit in the same row, so the core current copies the replica only as well as one unit matches the 32. The av_mismatch row holds Av above 10 dB in each of 30 fixed-seed samples. We ran 200 samples of the ac and sparams benches at tt on the schematic, outside CI, to see how far Av, S11 and the core-to-replica current ratio spread.

## Results

Every sample uses the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) at 27 C and 1.2 V, with signoff's fixed seeds 1 to 200.

| Figure | Bench | Nominal | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|
| Av at 2.44 GHz (dB) | ac | 15.84 | 15.86 | 0.28 | 14.74, lowest | 177 |
| S11, worst from 2.40 to 2.48 GHz (dB) | sparams | -20.62 | -20.33 | 0.83 | -16.15, highest | 177 |
| Core-to-replica current ratio | ac | 30.10 | 30.05 | 3.27 | 39.14, farthest from the mean | 52 |

Sigma is the sample standard deviation (n - 1). The nominal column is the run without mismatch.

- Every sample meets the av and s11 limits, the worst by 4.7 dB and 8.1 dB. Sample 177 is the worst for both.
- The core current ranged from 2.85 to 4.30 mA (sigma 0.28 mA, or 7.7%) against 3.68 mA nominal, and the ratio from 22.4 to 39.1.
- The ratio divides the macro's core current by the irep of the ac bench's reference copy, which draws its own mismatch. Its 11% sigma therefore holds both copies' errors and overstates the tracking error of one chip. The core current alone is the better figure for a single die.
- mu1_min moved only from 1.0050 to 1.0051 across the samples, because it is set at 10 MHz by the AC coupling.

## Run

The run was made on 2026-12-24 with the two commands of `make mc`:

```
signoff sim signoff/ledrx.toml ac sparams --corner tt --samples 200 -j 2 --out build/mc
python3 -m ledrx.mismatch build/mc/spec --samples 200
```

The first took 13.5 minutes on two cores (25 CPU-minutes) and left each sample's deck and log in build/mc/spec/BENCH/tt_sample_N. The second reads av_db and ratio from each ac run.log and s11_db from each sparams post.log, and fails on a missing sample, a missing or garbled figure, or an ngspice error. Its mean, sigma and extremes agree with the ranges that signoff sim printed.

circuits/ was at commit 04d6b28 with uncommitted changes in ledrx_core.spice and ledrx_ic.spice, namely the hold device xhold_x on M1's drain node x and the x and pd ports of ledrx_core that it needs.
