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

- ac at ss_cold_bcs: ngspice: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; see /work/main/build/crossings/ss_cold_bcs/ac/run.log

## Figures

| Bench | Figure | ss_cold_1v32 | ff_hot_1v08 | ff_cold_wcs | ff_hot_wcs | ss_cold_bcs | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| bias | irep_op_ua | 90.861 | 167.16 | 100.23 | 144.76 | 99.944 | 153.95 |
| bias | ipd_ua | 0.0054227 | 0.065898 | 0.0068402 | 0.074378 | 0.0050605 | 0.0084995 |
| bias | irep_ua | 90.861 | 167.16 | 100.23 | 144.76 | 99.944 | 153.95 |
| bias | vrep_v | 0.71228 | 0.61201 | 0.60785 | 0.59154 | 0.7222 | 0.72794 |
| bias | idd_ua | 229.66 | 427.55 | 246.56 | 358.24 | 264.38 | 405.87 |
| bias | t_settle | 1.2068e-06 | 1.2076e-06 | 1.2067e-06 | 1.204e-06 | 1.2058e-06 | 1.2084e-06 |
| bias | startup_ns | 6.79 | 7.525 | 6.676 | 3.976 | 5.765 | 8.399 |
| bias | irep_boost_ua | 884.2 | 1589.2 | 976.69 | 1407.9 | 953.77 | 1400.6 |
| bias | boost_ratio | 9.7314 | 9.5069 | 9.7447 | 9.7256 | 9.5431 | 9.0979 |
| bias | t_boost | 1.5028e-06 | 1.502e-06 | 1.5029e-06 | 1.5025e-06 | 1.5023e-06 | 1.5017e-06 |
| bias | boost_ns | 2.759 | 1.966 | 2.805 | 2.483 | 2.252 | 1.627 |
| bias | t_release | 1.6032e-06 | 1.6021e-06 | 1.6033e-06 | 1.6028e-06 | 1.6023e-06 | 1.6018e-06 |
| bias | release_ns | 3.105 | 2.025 | 3.258 | 2.758 | 2.29 | 1.742 |
| bias | t_wake | 2.7069e-06 | 2.7076e-06 | 2.7068e-06 | 2.7036e-06 | 2.7053e-06 | 2.7081e-06 |
| bias | startup_boost_ns | 6.9 | 7.563 | 6.716 | 3.508 | 5.276 | 8.01 |
| bias | irep_end_ua | 90.862 | 167.16 | 100.23 | 144.76 | 99.945 | 153.95 |
| replica | vrep_v | 0.72979 | 0.56756 | 0.61892 | 0.56125 | 0.74166 | 0.69136 |
| replica | vx_v | 0.55085 | 0.47472 | 0.64215 | 0.689 | 0.33115 | 0.37571 |
| replica | vxr_v | 0.51412 | 0.41875 | 0.54244 | 0.50535 | 0.31178 | 0.348 |
| replica | ratio | 30.56 | 31.222 | 31.404 | 33.067 | 30.42 | 30.803 |
| replica | tin | 2.0903e-08 | 1.2704e-08 | 1.1855e-08 | 1.0915e-08 | 1.4195e-08 | 1.3283e-08 |
| replica | g_settle_ns | 15.903 | 7.7037 | 6.8554 | 5.915 | 9.1949 | 8.2829 |
| replica | gfall | 0.72979 | 0.5676 | 0.61892 | 0.56129 | 0.74166 | 0.69136 |
| replica | g_err_mv | 0.003 | 0.0864 | 0.0046 | 0.0894 | 0.0007 | 0.0018 |
| replica | gpost | 0.73054 | 0.56822 | 0.61956 | 0.56176 | 0.74236 | 0.69197 |
| replica | g_post_mv | 0.7534 | 0.7008 | 0.6482 | 0.5617 | 0.6982 | 0.6155 |
| replica | gend | 0.73021 | 0.56782 | 0.61927 | 0.56151 | 0.74196 | 0.69162 |
| replica | g_end_mv | 0.4187 | 0.303 | 0.3606 | 0.3159 | 0.2962 | 0.266 |
| replica | vrepmax | 0.72979 | 0.61715 | 0.61892 | 0.56129 | 0.99223 | 0.97808 |
| replica | vrep_peak_v | 0.72979 | 0.61715 | 0.61892 | 0.56129 | 0.99223 | 0.97808 |
| replica | rb_ohm | 43634 | 36496 | 43636 | 44573 | 35728 | 36458 |
| replica | tg_ohm | 748.19 | 419.49 | 257.31 | 191.81 | 583.2 | 667.6 |
| replica | vx_1v08_v | 0.33115 | 0.47472 | 0.42481 | 0.47473 | 0.33115 | 0.37571 |
| replica | ratio_1v08 | 30.42 | 31.222 | 30.551 | 31.22 | 30.42 | 30.803 |
| replica | vx_1v20_v | 0.44088 | 0.58227 | 0.53389 | 0.58228 | 0.44088 | 0.48524 |
| replica | ratio_1v20 | 30.468 | 31.957 | 30.784 | 31.954 | 30.468 | 30.923 |
| replica | vx_1v32_v | 0.55085 | 0.689 | 0.64215 | 0.689 | 0.55085 | 0.59465 |
| replica | ratio_1v32 | 30.56 | 33.069 | 31.404 | 33.067 | 30.56 | 31.197 |
| pd | t_en | 1.0017e-07 | 1.0011e-07 | 1.0013e-07 | 1.0013e-07 | 1.0013e-07 | 1.0014e-07 |
| pd | t_fast_rise | 1.0074e-07 | 1.0055e-07 | 1.0052e-07 | 1.0055e-07 | 1.0079e-07 | 1.0081e-07 |
| pd | t_fast_fall | 1.5347e-07 | 1.3575e-07 | 1.5039e-07 | 1.5247e-07 | 1.3772e-07 | 1.3784e-07 |
| pd | t_pd | 1.003e-07 | 1.0016e-07 | 1.0022e-07 | 1.0022e-07 | 1.0019e-07 | 1.002e-07 |
| pd | t_vcas | 1.0406e-07 | 1.0313e-07 | 1.0282e-07 | 1.0317e-07 | 1.0441e-07 | 1.0488e-07 |
| pd | t_pd_rise | 4.0024e-07 | 4.0018e-07 | 4.0018e-07 | 4.0018e-07 | 4.0022e-07 | 4.0023e-07 |
| pd | t_pd_fall10 | 1.0039e-07 | 1.002e-07 | 1.0028e-07 | 1.0029e-07 | 1.0023e-07 | 1.0025e-07 |
| pd | t_pd_fall90 | 1.0023e-07 | 1.0013e-07 | 1.0017e-07 | 1.0017e-07 | 1.0016e-07 | 1.0016e-07 |
| pd | t_en2 | 6.0017e-07 | 6.0011e-07 | 6.0013e-07 | 6.0013e-07 | 6.0013e-07 | 6.0014e-07 |
| pd | t_fast_rise2 | 6.0074e-07 | 6.0055e-07 | 6.0052e-07 | 6.0055e-07 | 6.0079e-07 | 6.0081e-07 |
| pd | t_fast_fall2 | 6.5348e-07 | 6.3575e-07 | 6.5039e-07 | 6.5247e-07 | 6.3772e-07 | 6.3784e-07 |
| pd | fast_off | 3.0121e-09 | 5.2074e-06 | 5.8983e-08 | 5.1235e-06 | 1.2378e-09 | 1.0274e-07 |
| pd | g_off | 0.0085574 | 0.015547 | 0.0082241 | 0.010143 | 0.01565 | 0.017796 |
| pd | vcas_off | 3.9969e-09 | 1.9976e-05 | 1.0637e-07 | 1.9329e-05 | 1.8977e-09 | 4.1605e-07 |
| pd | isupply | -2.1969e-10 | -7.1857e-08 | -2.96e-09 | -8.8797e-08 | -8.2862e-11 | -1.5428e-09 |
| pd | tp_ns | 52.731 | 35.2 | 49.861 | 51.917 | 36.934 | 37.025 |
| pd | tp2_ns | 52.731 | 35.2 | 49.861 | 51.917 | 36.934 | 37.025 |
| pd | fast_delay_ns | 0.5724 | 0.437 | 0.3896 | 0.4139 | 0.6576 | 0.6793 |
| pd | pd_delay_ns | 0.1313 | 0.0465 | 0.0858 | 0.0875 | 0.061 | 0.0667 |
| pd | vcas_settle_ns | 3.8904 | 3.0197 | 2.6834 | 3.0322 | 4.283 | 4.7401 |
| pd | pd_fall_ns | 0.1591 | 0.0661 | 0.1106 | 0.1203 | 0.0706 | 0.0821 |
| pd | fast_off_mv | 3.0121e-06 | 0.0052074 | 5.8983e-05 | 0.0051235 | 1.2378e-06 | 0.00010274 |
| pd | g_clamp_mv | 8.5574 | 15.547 | 8.2241 | 10.143 | 15.65 | 17.796 |
| pd | vcas_clamp_mv | 3.9969e-06 | 0.019976 | 0.00010637 | 0.019329 | 1.8977e-06 | 0.00041605 |
| pd | ipd_ua | 0.00021969 | 0.071857 | 0.00296 | 0.088797 | 8.2862e-05 | 0.0015428 |
| ac | icore_ma | 2.7304 | 4.9173 | 3.1048 | 4.5145 | failed | 4.5316 |
| ac | ratio | 29.948 | 29.383 | 30.913 | 31.133 | failed | 29.366 |
| ac | mixer_gate_v | 0.45 | 0.45 | 0.45 | 0.45 | failed | 0.45 |
| ac | m1_vds_v | 0.57338 | 0.43564 | 0.6551 | 0.66646 | failed | 0.34525 |
| ac | av_db | 16.682 | 16.129 | 16.811 | 17.269 | failed | 15.855 |
| ac | f_peak_ghz | 2.37 | 2.51 | 2.36 | 2.37 | failed | 2.52 |
| wake | wake_ns | 53.79 | 35.66 | 50.95 | 52.84 | 38.24 | 37.5 |
| wake | gain_db | 16.528 | 16.089 | 16.649 | 17.12 | 15.471 | 15.811 |
| wake | fast_width_ns | 52.97 | 35.38 | 50.02 | 52.07 | 37.26 | 37.34 |
| wake | gate_error_mv | -2.53 | -5.6 | 5.79 | 2.96 | -1.6 | -12.34 |
| wake | vcas_error_mv | 0.47 | 0.31 | 0.05 | -0 | -0.22 | 0.42 |
| headroom | margin_m1_mv | 403.73 | 192.25 | 473.73 | 436.38 | 164.53 | 112.01 |
| headroom | margin_m2_mv | 559.65 | 371.01 | 459.37 | 389 | 541.85 | 480.06 |
| headroom | margin_m1r_mv | 363.39 | 147.13 | 353.84 | 274.49 | 144.79 | 87.368 |
| headroom | margin_m2r_mv | -34.816 | -60.059 | -209.74 | -269.37 | 201.1 | 154.26 |
| headroom | margin_mn1_mv | 326.54 | 148.55 | 230.48 | 138.45 | 332.46 | 246.08 |
| headroom | margin_mn2_mv | 221.54 | -4.0493 | 142.82 | 13.351 | 199.7 | 61.914 |
| headroom | margin_mc2_mv | 267.13 | 158.07 | 421.03 | 423.79 | 19.356 | 5.2952 |
| headroom | margin_mnc1_mv | 285.19 | 86.684 | 189.98 | 78.022 | 288.26 | 181.65 |
| headroom | margin_mnc2_mv | 436.31 | 203.62 | 310.11 | 193.56 | 439.76 | 332.97 |
| headroom | margin_mn3_mv | 232.37 | 13.819 | 151.9 | 31.364 | 210.75 | 82.562 |
| headroom | margin_mc3_mv | 282.57 | 194.99 | 437.51 | 458.29 | 35.42 | 38.921 |
| headroom | margin_mp1_mv | 431.84 | 280.59 | 338.62 | 268.11 | 439.47 | 377.43 |
| headroom | margin_mp2_mv | 721.71 | 484.27 | 812.61 | 763.76 | 457.58 | 385.72 |
| headroom | margin_mpc_mv | 253.63 | 231.25 | 455.75 | 514.47 | -7.5544 | 21.678 |
| headroom | margin_mp3_mv | 437.71 | 276.36 | 344.41 | 266.05 | 443.68 | 374.27 |
| headroom | margin_mp4_mv | 474.24 | 236.71 | 570.25 | 517.77 | 205.36 | 122.01 |
| headroom | headroom_min_mv | 221.54 | 13.819 | 142.82 | 5.113 | 19.355 | 5.2952 |

## Run

Made by `make crossings` on 2026-12-24 (started 09:34 UTC), on circuits/ at commit f8471d9, with no uncommitted changes. The folders of each run are in build/crossings/.
