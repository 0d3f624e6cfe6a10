# Crossings

Each block's shortest benches at the crossings of process, passives, supply and temperature, on the
netlists that signoff/crestsense.toml simulates (the drawn leaves, each RF cell rejoined). isense_dc
takes the worst of its mismatch samples. tone_step_worst is tone_step at the tone's worst case (+1.5
dB, the board on the 2:1 VSWR circle at eight phases), and each of its figures is the worst of the
eight runs. A figure that misses its row is marked **(miss)**.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_fastpass_hot | ss | 1.14 V | 125 C | fast |
| ss_fastpass_cold | ss | 1.14 V | -40 C | fast |
| ff_lowsupply_hot | ff | 1.14 V | 125 C | fast |
| ff_slowpass_hot | ff | 1.14 V | 125 C | slow |
| fs_cold | fs | 1.2 V | -40 C | typical |
| fs_hot | fs | 1.2 V | 125 C | typical |
| sf_cold | sf | 1.2 V | -40 C | typical |
| sf_hot | sf | 1.2 V | 125 C | typical |

| Figure | ss_fastpass_hot | ss_fastpass_cold | ff_lowsupply_hot | ff_slowpass_hot | fs_cold | fs_hot | sf_cold | sf_hot |
|---|---|---|---|---|---|---|---|---|
| lna_ac.gain_db | 16.372 | 16.185 | 16.803 | 16.980 | 16.947 | 17.153 | 16.832 | 16.973 |
| lna_ac.s11_db | -10.770 | -10.642 | -12.143 | -15.986 | -12.786 | -13.601 | -12.078 | -12.701 |
| lna_ac.nf_db | 2.264 | 1.404 | 2.247 | 2.195 | 1.384 | 2.211 | 1.379 | 2.216 |
| isense_dc.lin_err_pct | 0.0332 | 0.0019 | 0.2413 | 0.4845 | 0.0017 | 0.1767 | 0.0017 | 0.0848 |
| isense_loop.pm_deg | 70.53 | 67.56 | 70.34 | 73.47 | 69.10 | 70.92 | 69.57 | 70.81 |
| ved_step.rise_mv | 65.312 | 78.504 | 67.419 | 62.714 | 81.898 | 69.646 | 83.031 | 69.754 |
| ved_step.rfout_peak_m30_v | 0.1904 | 0.1897 | 0.1911 | 0.1731 | 0.1900 | 0.1876 | 0.1908 | 0.1880 |
| ved_step.downswing_m30_v | 0.2102 | 0.2708 | 0.1028 | 0.1089 | 0.1960 | 0.1295 | 0.2441 | 0.1825 |
| ved_step.rfout_peak_m25_v | 0.3357 | 0.3357 | 0.3329 | 0.3026 | 0.3355 | 0.3284 | 0.3374 | 0.3309 |
| ved_step.downswing_m25_v | 0.0652 | 0.1249 | -0.0379 | -0.0206 | 0.0501 | -0.0111 | 0.0971 | 0.0395 |
| tone_step.settle_vcs_mv | 0.001 | 0.000 | 0.003 | 0.082 | 0.001 | 0.008 | 0.001 | 0.001 |
| tone_step.settle_ved_mv | 0.016 | 0.010 | 0.018 | 0.150 | 0.036 | 0.058 | 0.035 | 0.056 |
| tone_step.tone_rise_mv | 19.218 | 23.572 | 19.420 | 24.335 | 28.624 | 23.828 | 29.427 | 24.045 |
| tone_step.ved_off_v | 0.33766 | 0.31392 | 0.36318 | 0.42866 | 0.36968 | 0.39366 | 0.36505 | 0.38835 |
| tone_step.vcs_off_v | 0.35550 | 0.33157 | 0.40657 | 0.48282 | 0.39996 | 0.44113 | 0.38272 | 0.41668 |
| tone_step.vcs_on_v | 0.35595 | 0.33223 | 0.40695 | 0.48346 | 0.40077 | 0.44166 | 0.38357 | 0.41725 |
| tone_step.emission_dbm | -31.32 | -31.23 | -31.66 | -30.43 | -30.80 | -30.98 | -30.66 | -30.81 |
| tone_step.m2_margin_v | 0.2563 | 0.3174 | 0.1483 | 0.1110 | 0.2232 | 0.1547 | 0.2717 | 0.2083 |
| tone_step.follower_margin_pct | 57.99 | 56.49 | 61.08 | 54.92 | 54.64 | 57.23 | 52.97 | 55.91 |
| tone_step_worst.m2_margin_v | 0.1612 | 0.2218 | 0.0568 | 0.0152 | 0.1226 | 0.0567 | 0.1691 | 0.1077 |
| tone_step_worst.follower_margin_pct | 33.78 | 31.4 | 39.34 | 32.19 | 30.31 | 34.32 | 27.54 | 31.79 |

Made by `make crossings`, which ran:

    signoff sim signoff/crossings/crossings.toml lna_ac --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml isense_dc --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 5 -j 6
    signoff sim signoff/crossings/crossings.toml isense_loop --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml ved_step --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml tone_step --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml tone_step --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --at tone_peak=0.2971 --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 --out build/signoff/crossings.sim.tone_step_worst -j 6
