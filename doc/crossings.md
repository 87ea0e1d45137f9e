# Crossings

The corners of the limits pair slow MOS with a low supply and wcs passives, and fast MOS with a high supply and bcs passives. The crossings below are the other ends of the specification's ranges. We run each block's shortest bench (bias, replica, pd), the macro's ac and wake benches and the headroom bench there once, outside CI, on the schematic.

| Crossing | MOS | Temperature | vdd | vdig | res, cap, hbt | Run by |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | -40 C | 1.32 V | 1.08 V | wcs | signoff sim, ss_cold with --at |
| ff_hot_1v08 | ff | 85 C | 1.08 V | 1.32 V | bcs | signoff sim, ff_hot with --at |
| ff_cold_wcs | ff | -40 C | 1.32 V | 1.08 V | wcs | ngspice, own folder |
| ff_hot_wcs | ff | 85 C | 1.32 V | 1.08 V | wcs | ngspice, own folder |
| ss_cold_bcs | ss | -40 C | 1.08 V | 1.32 V | bcs | ngspice, own folder |
| ss_hot_bcs | ss | 85 C | 1.08 V | 1.32 V | bcs | ngspice, own folder |

signoff cannot express a passive corner apart from its MOS corner, so those crossings run the decks with ngspice in build/crossings/, with the corner libraries, the temperature, vdd and vdig replaced and the kit's .spiceinit copied into each folder. The bench's post step then runs on its output. No deck holds an HBT, so the hbt library is named but acts on nothing.

## Failures

- ac at ss_cold_1v32: signoff sim: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/ss_cold_1v32/ac/spec/ac/ss_cold_vdd_1.32_vdig_1.08/run.log
- bias at ss_cold_bcs: ngspice: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; see /work/main/build/crossings/ss_cold_bcs/bias/run.log
- ac at ss_cold_bcs: ngspice: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; see /work/main/build/crossings/ss_cold_bcs/ac/run.log

## Figures

| Bench | Figure | ss_cold_1v32 | ff_hot_1v08 | ff_cold_wcs | ff_hot_wcs | ss_cold_bcs | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| bias | irep_op_ua | 88.999 | 161.23 | 97.94 | 140.33 | failed | 150.5 |
| bias | ipd_ua | 0.013431 | 0.087187 | 0.015051 | 0.10253 | failed | 0.02165 |
| bias | irep_ua | 88.999 | 161.23 | 97.94 | 140.33 | failed | 150.5 |
| bias | icas_ua | 17.775 | 23.605 | 20.352 | 26.483 | failed | 19.102 |
| bias | vrep_v | 0.71018 | 0.60673 | 0.60546 | 0.58729 | failed | 0.72447 |
| bias | vcasb_v | 0.83884 | 1.0097 | 0.77468 | 1.0641 | failed | 1.0261 |
| bias | idd_ua | 261.42 | 471.82 | 281.08 | 402.99 | failed | 449.72 |
| bias | t_settle | 1.2073e-06 | 1.2049e-06 | 1.207e-06 | 1.2068e-06 | failed | 1.207e-06 |
| bias | startup_ns | 7.22 | 4.802 | 6.96 | 6.797 | failed | 6.967 |
| bias | irep_boost_ua | 866.3 | 1535.4 | 954.56 | 1365 | failed | 1376.1 |
| bias | icas_boost_ua | 171.04 | 209.92 | 196.67 | 255.79 | failed | 166.65 |
| bias | boost_ratio | 9.7337 | 9.5229 | 9.7463 | 9.7269 | failed | 9.1433 |
| bias | icas_boost_ratio | 9.6228 | 8.8929 | 9.6634 | 9.6589 | failed | 8.7244 |
| bias | t_boost | 1.5028e-06 | 1.5021e-06 | 1.5029e-06 | 1.5026e-06 | failed | 1.5018e-06 |
| bias | boost_ns | 2.769 | 2.063 | 2.809 | 2.531 | failed | 1.758 |
| bias | t_release | 1.6032e-06 | 1.6021e-06 | 1.6033e-06 | 1.6029e-06 | failed | 1.6019e-06 |
| bias | release_ns | 3.103 | 2.094 | 3.264 | 2.801 | failed | 1.807 |
| bias | t_wake | 2.7073e-06 | 2.7046e-06 | 2.707e-06 | 2.7069e-06 | failed | 2.7066e-06 |
| bias | startup_boost_ns | 7.219 | 4.52 | 6.968 | 6.839 | failed | 6.569 |
| bias | irep_end_ua | 89 | 161.23 | 97.941 | 140.33 | failed | 150.51 |
| replica | vrep_v | 0.75047 | 0.59788 | 0.64366 | 0.5908 | 0.75505 | 0.71184 |
| replica | vcasb_v | 0.96747 | 0.76922 | 0.85493 | 0.80684 | 0.93112 | 0.89038 |
| replica | icas_v | 0.96747 | 0.76922 | 0.85493 | 0.80684 | 0.93112 | 0.89038 |
| replica | vx_v | 0.23905 | 0.20663 | 0.23567 | 0.24929 | 0.1998 | 0.21044 |
| replica | vxr_v | 0.21505 | 0.17913 | 0.20589 | 0.20988 | 0.18379 | 0.18955 |
| replica | ratio | 30.755 | 31.604 | 31.003 | 31.683 | 30.682 | 31.169 |
| replica | tin | 3.3263e-08 | 2.6243e-08 | 2.9097e-08 | 2.9668e-08 | 2.7435e-08 | 2.879e-08 |
| replica | g_settle_ns | 28.263 | 21.243 | 24.097 | 24.668 | 22.435 | 23.79 |
| replica | gfall | 0.75077 | 0.59762 | 0.64361 | 0.59081 | 0.75485 | 0.71162 |
| replica | g_err_mv | 0.2949 | 0.2188 | 0.0402 | 0.0551 | 0.191 | 0.2159 |
| replica | gpost | 0.75172 | 0.59843 | 0.64453 | 0.5916 | 0.75566 | 0.71234 |
| replica | g_post_mv | 1.246 | 0.5894 | 0.8775 | 0.8489 | 0.6162 | 0.5031 |
| replica | gend | 0.751 | 0.59779 | 0.64393 | 0.59099 | 0.75509 | 0.7118 |
| replica | g_end_mv | 0.5299 | 0.0508 | 0.2769 | 0.2379 | 0.0446 | 0.0398 |
| replica | vrepmax | 0.80797 | 0.71199 | 0.71429 | 0.67681 | 0.83601 | 0.80627 |
| replica | vrep_peak_v | 0.80797 | 0.71199 | 0.71429 | 0.67681 | 0.83601 | 0.80627 |
| replica | rb_ohm | 43634 | 36499 | 43637 | 44576 | 35728 | 36458 |
| replica | tg_ohm | 655.97 | 405.15 | 264.93 | 198.73 | 527.75 | 585.78 |
| replica | vcasb_1v08_v | 0.96525 | 0.76922 | 0.85256 | 0.80415 | 0.93112 | 0.89038 |
| replica | vx_1v08_v | 0.23009 | 0.20663 | 0.22616 | 0.23749 | 0.1998 | 0.21044 |
| replica | ratio_1v08 | 30.565 | 31.604 | 30.782 | 31.364 | 30.682 | 31.169 |
| replica | vcasb_1v20_v | 0.96634 | 0.77083 | 0.85372 | 0.80548 | 0.93246 | 0.89196 |
| replica | vx_1v20_v | 0.23467 | 0.21262 | 0.23102 | 0.24352 | 0.20443 | 0.21623 |
| replica | ratio_1v20 | 30.665 | 31.804 | 30.899 | 31.532 | 30.804 | 31.343 |
| replica | vcasb_1v32_v | 0.96747 | 0.77249 | 0.85493 | 0.80684 | 0.93386 | 0.89358 |
| replica | vx_1v32_v | 0.23905 | 0.21842 | 0.23567 | 0.24929 | 0.20891 | 0.22181 |
| replica | ratio_1v32 | 30.755 | 31.981 | 31.003 | 31.683 | 30.912 | 31.497 |
| pd | t_en | 1.0017e-07 | 1.0011e-07 | 1.0014e-07 | 1.0013e-07 | 1.0013e-07 | 1.0014e-07 |
| pd | t_fast_rise | 1.0079e-07 | 1.0055e-07 | 1.0055e-07 | 1.0057e-07 | 1.0078e-07 | 1.0081e-07 |
| pd | t_fast_fall | 1.5352e-07 | 1.3575e-07 | 1.5041e-07 | 1.5249e-07 | 1.3773e-07 | 1.3785e-07 |
| pd | t_pd | 1.0034e-07 | 1.0017e-07 | 1.0025e-07 | 1.0025e-07 | 1.0021e-07 | 1.0022e-07 |
| pd | t_vcas | 1.5305e-07 | 1.2717e-07 | 1.4039e-07 | 1.395e-07 | 1.3574e-07 | 1.3478e-07 |
| pd | t_ready | 1.8556e-07 | 1.5133e-07 | 1.7664e-07 | 1.7621e-07 | 1.5718e-07 | 1.5634e-07 |
| pd | t_en2 | 6.0017e-07 | 6.0011e-07 | 6.0013e-07 | 6.0013e-07 | 6.0013e-07 | 6.0014e-07 |
| pd | t_fast_rise2 | 6.0079e-07 | 6.0055e-07 | 6.0055e-07 | 6.0057e-07 | 6.0078e-07 | 6.0081e-07 |
| pd | t_fast_fall2 | 6.5352e-07 | 6.3575e-07 | 6.5041e-07 | 6.5249e-07 | 6.3773e-07 | 6.3785e-07 |
| pd | fast_off | 3.0121e-09 | 5.2074e-06 | 5.8983e-08 | 5.1235e-06 | 1.2378e-09 | 1.0274e-07 |
| pd | g_off | 0.0085574 | 0.015547 | 0.0082241 | 0.010143 | 0.01565 | 0.017796 |
| pd | vcas_off | 3.9015e-09 | 2.4718e-06 | 4.7935e-08 | 2.006e-07 | 1.7966e-09 | 8.3812e-08 |
| pd | isupply | -1.5754e-10 | -4.8446e-08 | -2.1531e-09 | -5.9742e-08 | -5.6493e-11 | -1.1254e-09 |
| pd | tp_ns | 52.73 | 35.206 | 49.861 | 51.916 | 36.947 | 37.035 |
| pd | tp2_ns | 52.73 | 35.206 | 49.861 | 51.916 | 36.947 | 37.035 |
| pd | fast_delay_ns | 0.6191 | 0.4317 | 0.4124 | 0.4376 | 0.6495 | 0.6752 |
| pd | pd_delay_ns | 0.1705 | 0.0583 | 0.1101 | 0.1134 | 0.076 | 0.084 |
| pd | vcas_settle_ns | 52.876 | 27.056 | 40.258 | 39.366 | 35.607 | 34.644 |
| pd | vcas_ready_ns | 85.383 | 51.214 | 76.5 | 76.076 | 57.047 | 56.202 |
| pd | fast_off_mv | 3.0121e-06 | 0.0052074 | 5.8983e-05 | 0.0051235 | 1.2378e-06 | 0.00010274 |
| pd | g_clamp_mv | 8.5574 | 15.547 | 8.2241 | 10.143 | 15.65 | 17.796 |
| pd | vcas_clamp_mv | 3.9015e-06 | 0.0024718 | 4.7935e-05 | 0.0002006 | 1.7966e-06 | 8.3812e-05 |
| pd | ipd_ua | 0.00015754 | 0.048446 | 0.0021531 | 0.059742 | 5.6493e-05 | 0.0011254 |
| ac | icore_ma | failed | 4.7879 | 2.9716 | 4.2271 | failed | 4.468 |
| ac | ratio | failed | 29.809 | 30.436 | 30.177 | failed | 29.797 |
| ac | mixer_gate_v | failed | 0.45 | 0.45 | 0.45 | failed | 0.45 |
| ac | av_db | failed | 15.307 | 15.935 | 16.581 | failed | 15.049 |
| ac | f_peak_ghz | failed | 2.49 | 2.36 | 2.37 | failed | 2.5 |
| wake | wake_ns | 54.65 | 36.47 | 51.44 | 52.69 | 66.74 | 38.47 |
| wake | gain_db | 15.675 | 15.271 | 15.785 | 16.443 | 14.088 | 15.018 |
| wake | fast_width_ns | 53.61 | 35.66 | 50.44 | 52.52 | 37.63 | 37.73 |
| wake | gate_error_mv | 9.01 | -0.49 | 5.98 | 0.99 | 27.58 | -7.7 |
| headroom | margin_m1_mv | -5.7128 | -16.879 | 3.1122 | 32.336 | -48.187 | -30.633 |
| headroom | margin_m2_mv | 964.51 | 580.06 | 930.52 | 799.59 | 748.34 | 620.39 |
| headroom | margin_m1r_mv | -27.569 | -44.637 | -25.46 | -7.8864 | -62.031 | -49.66 |
| headroom | margin_m2r_mv | 388.7 | 159.66 | 258.51 | 119.4 | 425.69 | 306.84 |
| headroom | margin_mg_mv | 545.8 | 377.44 | 434.05 | 374.73 | 544.58 | 495.64 |
| headroom | margin_mn1_mv | 326.58 | 148.67 | 230.52 | 138.54 | 332.53 | 246.22 |
| headroom | margin_mn2_mv | 221.56 | -4.0236 | 142.84 | 13.4 | 199.66 | 61.866 |
| headroom | margin_mc2_mv | 266.72 | 157.01 | 420.6 | 423.02 | 18.733 | 4.1639 |
| headroom | margin_mnc1_mv | 285.23 | 86.815 | 190.03 | 78.117 | 288.31 | 181.77 |
| headroom | margin_mnc2_mv | 436.34 | 203.73 | 310.15 | 193.64 | 439.78 | 333.05 |
| headroom | margin_mn3_mv | 206.61 | -20.949 | 124.67 | -2.4907 | 184.75 | 49.074 |
| headroom | margin_mc3_mv | 301.85 | 225.37 | 460.38 | 489.83 | 52.109 | 63.895 |
| headroom | margin_mn4_mv | 212.05 | -8.9526 | 129.96 | 6.1461 | 191.94 | 63.069 |
| headroom | margin_mc4_mv | 401.36 | 402.39 | 568.45 | 657.3 | 159.01 | 235.28 |
| headroom | margin_mp1_mv | 431.84 | 280.58 | 338.61 | 268.11 | 439.46 | 377.41 |
| headroom | margin_mp2_mv | 721.27 | 483.11 | 812.16 | 762.95 | 456.85 | 384.39 |
| headroom | margin_mpc_mv | 253.17 | 229.98 | 455.25 | 513.58 | -8.285 | 20.293 |
| headroom | margin_mp3_mv | 436.98 | 274.31 | 343.58 | 264.37 | 442.93 | 372.96 |
| headroom | margin_mp4_mv | 450.22 | 222 | 546.41 | 498.57 | 186.28 | 109.02 |
| headroom | margin_mp6_mv | 383.11 | 166.58 | 278.13 | 158.2 | 387.63 | 277.35 |
| headroom | margin_mp7_mv | 350.29 | 81.574 | 420.44 | 311.56 | 129.67 | 8.3581 |
| headroom | headroom_min_mv | -5.7127 | -16.879 | 3.1122 | 6.1461 | -48.187 | -30.633 |

## Run

Made by `make crossings` on 2026-12-24 (started 08:46 UTC), on circuits/ at commit 04d6b28, with uncommitted changes in circuits/ledrx_core.spice, circuits/ledrx_ic.spice. The folders of each run are in build/crossings/.
