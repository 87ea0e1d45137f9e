# Crossings

The corners of the limits pair slow MOS with a low supply and wcs passives, and fast MOS with a high supply and bcs passives. The crossings below are the other ends of the specification's ranges. We run each block's shortest bench (bias, replica, pd), the macro's ac and wake benches and the headroom bench there once, outside CI. The block benches and the headroom bench instantiate the leaves' schematics. The ac and wake benches use ledrx_ic's schematic at the crossings run in their own folders, and at the two run by signoff sim they use its extracted netlist, build/extracted/ledrx_ic.spice, which existed for this run.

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

Every bench printed its figures at every crossing.

## Figures

| Bench | Figure | ss_cold_1v32 | ff_hot_1v08 | ff_cold_wcs | ff_hot_wcs | ss_cold_bcs | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| bias | irep_op_ua | 72.082 | 193.31 | 95.251 | 166.32 | 80.965 | 157.95 |
| bias | ipd_ua | 0.0056547 | 0.067211 | 0.0076369 | 0.077712 | 0.0051899 | 0.0091449 |
| bias | irep_ua | 72.082 | 193.31 | 95.252 | 166.32 | 80.965 | 157.95 |
| bias | vrep_v | 0.68982 | 0.63431 | 0.60261 | 0.61127 | 0.70082 | 0.73194 |
| bias | idd_ua | 185.96 | 491.06 | 235.72 | 408.58 | 218.45 | 416.84 |
| bias | t_settle | 1.2091e-06 | 1.2065e-06 | 1.2079e-06 | 1.2063e-06 | 1.2067e-06 | 1.2091e-06 |
| bias | startup_ns | 9.076 | 6.443 | 7.86 | 6.218 | 6.652 | 9.006 |
| bias | irep_boost_ua | 703.11 | 1814.9 | 928.58 | 1614.3 | 778.49 | 1428.2 |
| bias | boost_ratio | 9.7543 | 9.3884 | 9.7487 | 9.7059 | 9.6151 | 9.0419 |
| bias | t_boost | 1.5033e-06 | 1.5018e-06 | 1.503e-06 | 1.5023e-06 | 1.5027e-06 | 1.5016e-06 |
| bias | boost_ns | 3.212 | 1.714 | 2.903 | 2.262 | 2.603 | 1.539 |
| bias | t_release | 1.6038e-06 | 1.6018e-06 | 1.6034e-06 | 1.6025e-06 | 1.6028e-06 | 1.6017e-06 |
| bias | release_ns | 3.708 | 1.756 | 3.395 | 2.463 | 2.718 | 1.673 |
| bias | t_wake | 2.7091e-06 | 2.7064e-06 | 2.7079e-06 | 2.7062e-06 | 2.706e-06 | 2.7086e-06 |
| bias | startup_boost_ns | 9.089 | 6.347 | 7.858 | 6.168 | 5.911 | 8.536 |
| bias | irep_end_ua | 72.083 | 193.31 | 95.252 | 166.32 | 80.967 | 157.96 |
| replica | vrep_v | 0.72979 | 0.56756 | 0.61892 | 0.56125 | 0.74166 | 0.69136 |
| replica | vx_v | 0.55085 | 0.47472 | 0.64215 | 0.689 | 0.33115 | 0.37571 |
| replica | vxr_v | 0.51412 | 0.41875 | 0.54244 | 0.50535 | 0.31178 | 0.348 |
| replica | ratio | 30.56 | 31.222 | 31.404 | 33.067 | 30.42 | 30.803 |
| replica | tin | 2.0903e-08 | 1.2704e-08 | 1.1855e-08 | 1.0915e-08 | 1.4195e-08 | 1.3283e-08 |
| replica | g_settle_ns | 15.903 | 7.7037 | 6.8554 | 5.915 | 9.1949 | 8.2829 |
| replica | gfall | 0.72979 | 0.5676 | 0.61892 | 0.56129 | 0.74166 | 0.69136 |
| replica | g_err_mv | 0.003 | 0.0864 | 0.0046 | 0.0894 | 0.0007 | 0.0018 |
| replica | gpost | 0.73054 | 0.56822 | 0.61956 | 0.56176 | 0.74236 | 0.69197 |
| replica | g_post_mv | 0.7534 | 0.7008 | 0.6482 | 0.5617 | 0.6981 | 0.6155 |
| replica | gend | 0.73021 | 0.56782 | 0.61927 | 0.56151 | 0.74196 | 0.69162 |
| replica | g_end_mv | 0.4186 | 0.303 | 0.3606 | 0.3159 | 0.2961 | 0.266 |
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
| pd | isupply | -2.1968e-10 | -7.1857e-08 | -2.96e-09 | -8.8797e-08 | -8.2867e-11 | -1.5428e-09 |
| pd | tp_ns | 52.731 | 35.2 | 49.861 | 51.917 | 36.934 | 37.025 |
| pd | tp2_ns | 52.731 | 35.2 | 49.861 | 51.917 | 36.934 | 37.025 |
| pd | fast_delay_ns | 0.5724 | 0.437 | 0.3896 | 0.4139 | 0.6576 | 0.6793 |
| pd | pd_delay_ns | 0.1313 | 0.0465 | 0.0858 | 0.0875 | 0.061 | 0.0667 |
| pd | vcas_settle_ns | 3.8904 | 3.0197 | 2.6834 | 3.0322 | 4.283 | 4.7401 |
| pd | pd_fall_ns | 0.1591 | 0.0661 | 0.1106 | 0.1203 | 0.0706 | 0.0821 |
| pd | fast_off_mv | 3.0121e-06 | 0.0052074 | 5.8983e-05 | 0.0051235 | 1.2378e-06 | 0.00010274 |
| pd | g_clamp_mv | 8.5574 | 15.547 | 8.2241 | 10.143 | 15.65 | 17.796 |
| pd | vcas_clamp_mv | 3.9969e-06 | 0.019976 | 0.00010637 | 0.019329 | 1.8977e-06 | 0.00041605 |
| pd | ipd_ua | 0.00021968 | 0.071857 | 0.00296 | 0.088797 | 8.2867e-05 | 0.0015428 |
| ac | icore_ma | 2.1957 | 5.6234 | 2.969 | 5.0874 | 2.4266 | 4.6436 |
| ac | mixer_gate_v | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 |
| ac | m1_vds_v | 0.59251 | 0.41806 | 0.6594 | 0.65119 | 0.36313 | 0.34218 |
| ac | av_db | 16.626 | 16.993 | 16.908 | 17.74 | 15.067 | 15.955 |
| ac | f_peak_ghz | 2.37 | 2.52 | 2.38 | 2.39 | 2.54 | 2.55 |
| wake | wake_ns | 58.88 | 39.74 | 50.8 | 52.83 | 38.23 | 37.48 |
| wake | gain_db | 16.465 | 16.958 | 16.767 | 17.614 | 15.04 | 15.928 |
| wake | fast_width_ns | 57.98 | 39.44 | 50.01 | 52.07 | 37.26 | 37.34 |
| wake | gate_error_mv | 1.37 | -8.64 | 6.06 | 2.75 | -0.67 | -13.31 |
| wake | vcas_error_mv | -3.44 | -2.33 | 0.01 | -0.02 | -0.23 | 0.44 |
| headroom | ratio | 30.393 | 29.063 | 31.106 | 30.529 | 29.924 | 29.324 |
| headroom | margin_m1_mv | 434.15 | 164.14 | 480.56 | 412.71 | 193.64 | 107.17 |
| headroom | margin_m2_mv | 555.48 | 374.19 | 458.54 | 392.09 | 538.22 | 480.77 |
| headroom | margin_m1r_mv | 389.51 | 122.38 | 355.56 | 268.81 | 173.26 | 82.739 |
| headroom | margin_m2r_mv | -61.126 | -33.739 | -214.32 | -252.72 | 174.45 | 159.21 |
| headroom | margin_mn1_mv | 322.77 | 153.61 | 230.07 | 143.02 | 328.78 | 247.47 |
| headroom | margin_mn2_mv | 96.109 | 73.977 | 99.592 | 86.873 | 87.343 | 68.425 |
| headroom | margin_mc2_mv | 459.59 | 141.08 | 517.7 | 407.64 | 205.87 | 79.034 |
| headroom | margin_mnc1_mv | -129.87 | -202.55 | -147.21 | -191.85 | -136.78 | -180.2 |
| headroom | margin_mnc2_mv | 528.56 | 359.65 | 410.38 | 347.25 | 535.1 | 484.82 |
| headroom | margin_mn3_mv | 105.79 | 83.792 | 106.78 | 99.757 | 95.656 | 80.765 |
| headroom | margin_mc3_mv | 434.02 | 94.98 | 487.94 | 366.1 | 178.22 | 34.984 |
| headroom | margin_mp1_mv | 405.26 | 249.32 | 315.15 | 237.69 | 412.13 | 342.38 |
| headroom | margin_mp2_mv | 760.65 | 513.21 | 841.64 | 789.81 | 501.07 | 428.89 |
| headroom | margin_mpc_mv | 445.62 | 167.42 | 538.88 | 454.59 | 179.06 | 66.049 |
| headroom | margin_mp3_mv | 429.7 | 284.76 | 342.57 | 273.66 | 436.07 | 375.75 |
| headroom | margin_mp4_mv | 506.05 | 203.32 | 577.53 | 490.08 | 236.88 | 116.06 |
| headroom | n2_below_vbn_mv | 198.35 | 30.516 | 98.715 | 5.7368 | 213.93 | 133.57 |
| headroom | n3_below_vbn_mv | 216.98 | 69.817 | 123.29 | 43.267 | 233.12 | 166.71 |
| headroom | headroom_min_mv | 96.109 | 73.977 | 99.592 | 86.873 | 87.343 | 34.984 |

## Run

Made by `make crossings` on 2026-12-24 (started 20:10 UTC), on circuits/ at commit 53b8a4b, with uncommitted changes in circuits/ledrx_bias.spice, circuits/ledrx_core.spice. The folders of each run are in build/crossings/.
