# Corners and crossings

Each block's shortest benches at the four corners and at the crossings of process, passives, supply
and temperature, on the netlists that signoff/crestsense.toml simulates (the drawn leaves, each RF
cell rejoined). isense_dc takes the worst of its mismatch samples. tone_step_worst is tone_step at the
tone's worst case (+1.5 dB, the board on the 2:1 VSWR circle at eight phases), and each of its
figures is the worst of the eight runs, with the phase where each margin is least. gain_vs_ac_db is
each transient's small-signal gain less the AC gain of the same deck, and compression_m25_db the
gain lost from -35 to -25 dBm. A figure that misses its row is marked **(miss)**.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.14 V | -40 C | slow |
| slow_hot | ss | 1.14 V | 125 C | slow |
| fast_cold | ff | 1.26 V | -40 C | fast |
| ss_fastpass_hot | ss | 1.14 V | 125 C | fast |
| ss_fastpass_cold | ss | 1.14 V | -40 C | fast |
| ff_lowsupply_hot | ff | 1.14 V | 125 C | fast |
| ff_slowpass_hot | ff | 1.14 V | 125 C | slow |
| fs_cold | fs | 1.2 V | -40 C | typical |
| fs_hot | fs | 1.2 V | 125 C | typical |
| sf_cold | sf | 1.2 V | -40 C | typical |
| sf_hot | sf | 1.2 V | 125 C | typical |

| Figure | tt | slow_cold | slow_hot | fast_cold | ss_fastpass_hot | ss_fastpass_cold | ff_lowsupply_hot | ff_slowpass_hot | fs_cold | fs_hot | sf_cold | sf_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lna_ac.gain_db | 17.051 | 16.650 | 16.513 | 16.639 | 16.308 | 16.132 | 16.763 | 16.930 | 16.906 | 17.110 | 16.783 | 16.917 |
| lna_ac.s11_db | -12.540 | -12.851 | -13.423 | -11.604 | -10.630 | -10.575 | -11.903 | -15.459 | -12.637 | -13.268 | -11.951 | -12.447 |
| lna_ac.nf_db | 1.736 | 1.376 | 2.229 | 1.404 | 2.281 | 1.414 | 2.264 | 2.214 | 1.393 | 2.227 | 1.388 | 2.233 |
| isense_dc.lin_err_pct | 0.0027 | 0.0014 | 0.0793 | 0.0021 | 0.0337 | 0.0019 | 0.2439 | 0.4846 | 0.0017 | 0.1822 | 0.0018 | 0.0856 |
| isense_loop.pm_deg | 69.93 | 71.81 | 72.62 | 66.86 | 70.67 | 67.67 | 70.52 | 73.63 | 69.18 | 71.07 | 69.65 | 70.93 |
| ved_step.gain_vs_ac_db | -0.025 | -0.042 | -0.050 | -0.005 | -0.005 | -0.005 | -0.008 | -0.052 | -0.023 | -0.029 | -0.022 | -0.027 |
| ved_step.compression_m25_db | 0.046 | 0.049 | 0.062 | 0.035 | 0.057 | 0.042 | 0.085 | 0.089 | 0.039 | 0.077 | 0.038 | 0.060 |
| ved_step.rise_mv | 90.908 | 88.258 | 71.977 | 92.369 | 73.471 | 85.464 | 76.184 | 73.776 | 93.656 | 80.922 | 94.525 | 79.634 |
| ved_step.rfout_peak_m30_v | 0.2168 | 0.2058 | 0.1998 | 0.2122 | 0.2092 | 0.2056 | 0.2124 | 0.2012 | 0.2131 | 0.2140 | 0.2135 | 0.2135 |
| ved_step.downswing_m30_v | 0.2297 | 0.3008 | 0.2500 | 0.2087 | 0.2418 | 0.3022 | 0.1380 | 0.1479 | 0.2294 | 0.1650 | 0.2756 | 0.2155 |
| ved_step.rfout_peak_m25_v | 0.3826 | 0.3636 | 0.3524 | 0.3749 | 0.3690 | 0.3637 | 0.3713 | 0.3521 | 0.3765 | 0.3750 | 0.3775 | 0.3760 |
| ved_step.downswing_m25_v | 0.0640 | 0.1425 | 0.0971 | 0.0467 | 0.0828 | 0.1448 | -0.0195 **(miss)** | -0.0028 **(miss)** | 0.0662 | 0.0045 | 0.1116 | 0.0533 |
| tone_step.settle_vcs_mv | 0.005 | 0.003 | 0.023 | 0.000 | 0.001 | 0.000 | 0.004 | 0.081 | 0.001 | 0.009 | 0.001 | 0.000 |
| tone_step.settle_ved_mv | 0.042 | 0.090 | 0.139 | 0.011 | 0.016 | 0.010 | 0.018 | 0.150 | 0.036 | 0.058 | 0.035 | 0.056 |
| tone_step.gain_vs_ac_db | -0.021 | -0.038 | -0.044 | -0.002 | -0.000 | -0.001 | -0.001 | -0.046 | -0.019 | -0.023 | -0.019 | -0.022 |
| tone_step.tone_rise_mv | 34.215 | 39.528 | 29.801 | 27.783 | 21.840 | 26.526 | 23.360 | 30.679 | 34.225 | 30.018 | 35.125 | 29.118 |
| tone_step.ved_off_v | 0.37538 | 0.37127 | 0.39889 | 0.35707 | 0.33766 | 0.31392 | 0.36318 | 0.42864 | 0.36968 | 0.39365 | 0.36505 | 0.38835 |
| tone_step.vcs_off_v | 0.39269 | 0.38175 | 0.40988 | 0.37856 | 0.34695 | 0.32419 | 0.39693 | 0.46933 | 0.39052 | 0.42988 | 0.37374 | 0.40601 |
| tone_step.vcs_on_v | 0.39360 | 0.38289 | 0.41065 | 0.37935 | 0.34745 | 0.32491 | 0.39751 | 0.47013 | 0.39150 | 0.43095 | 0.37470 | 0.40671 |
| tone_step.emission_dbm | -30.62 | -29.86 | -29.96 | -31.29 | -31.07 | -31.06 | -31.38 | -30.31 | -30.63 | -30.77 | -30.49 | -30.61 |
| tone_step.m2_margin_v | 0.2704 | 0.3204 | 0.2678 | 0.2661 | 0.2984 | 0.3580 | 0.1951 | 0.1642 | 0.2697 | 0.2045 | 0.3160 | 0.2552 |
| tone_step.follower_margin_pct | 52.16 | 45.23 | 48.17 | 58.81 | 56.62 | 55.43 | 59.61 | 52.19 | 52.60 | 54.68 | 50.86 | 53.38 |
| tone_step_worst.m2_margin_v | 0.1523 | 0.1987 | 0.1493 | 0.1598 | 0.1907 | 0.2519 | 0.0903 | 0.0498 | 0.1539 | 0.0902 | 0.1984 | 0.1386 |
| tone_step_worst.follower_margin_pct | 25.17 | 16.59 | 19.76 | 33.7 | 29.75 | 28.43 | 35.33 | 26.81 | 25.85 | 29.06 | 23.12 | 26.71 |
| tone_step_worst.gain_vs_ac_db | -0.022 | -0.039 | -0.045 | -0.004 | 0.002 | -0.003 | -0.003 | -0.047 | -0.021 | -0.025 | -0.02 | -0.024 |
| tone_step_worst.m2_margin_v_phase | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 |
| tone_step_worst.follower_margin_pct_phase | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 | 135.0 |

Made by bist/crossings.tcl (`make crossings`) from these runs:

    signoff sim signoff/crossings/crossings.toml lna_ac --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4
    signoff sim signoff/crossings/crossings.toml isense_dc --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 5 -j 4
    signoff sim signoff/crossings/crossings.toml isense_loop --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4
    signoff sim signoff/crossings/crossings.toml ved_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4
    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4
    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --at tone_peak=0.2971 --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 --out build/signoff/crossings.sim.tone_step_worst -j 4
