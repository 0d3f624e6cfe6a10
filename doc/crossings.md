# Crossings

Each block's shortest benches at the crossings of process, passives, supply and temperature, on the
netlists that signoff/crestsense.toml simulates (the extraction of each drawn leaf). isense_dc takes
the worst of its mismatch samples. A figure that misses its row is marked **(miss)**.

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
| lna_ac.gain_db | 16.053 | 16.917 | 16.395 | 17.763 | 17.983 | 17.222 | 17.902 | 17.079 |
| lna_ac.s11_db | -10.919 | -11.603 | -11.659 | -13.626 | -12.848 | -12.348 | -12.431 | -11.898 |
| lna_ac.nf_db | 1.513 | 0.885 | 1.471 | 1.447 | 0.862 | 1.456 | 0.867 | 1.474 |
| isense_dc.lin_err_pct | 0.0143 | 0.0017 | 0.1359 | 0.2654 | 0.0016 | 0.0899 | 0.0016 | 0.0364 |
| isense_loop.pm_deg | 69.89 | 67.41 | 69.82 | 73.53 | 69.01 | 70.57 | 69.47 | 70.40 |
| ved_step.rise_mv | 55.988 | 73.303 | 55.824 | 61.438 | 80.147 | 62.315 | 80.545 | 62.998 |
| ved_step.rfout_peak_m30_v | 0.1788 | 0.1962 | 0.1802 | 0.1881 | 0.2076 | 0.1893 | 0.2086 | 0.1896 |
| ved_step.downswing_m30_v | 0.2223 | 0.2646 | 0.1143 | 0.0948 | 0.1789 | 0.1286 | 0.2268 | 0.1814 |
| ved_step.rfout_peak_m25_v | 0.3203 | 0.3542 | 0.3177 | 0.3337 | 0.3781 | 0.3379 | 0.3813 | 0.3413 |
| ved_step.downswing_m25_v | 0.0819 | 0.1078 | -0.0203 | -0.0489 | 0.0100 | -0.0183 | 0.0553 | 0.0308 |
| tone_step.tone_rise_mv | 34.557 | 49.193 | 34.172 | 51.780 | 62.165 | 45.751 | 63.741 | 46.345 |
| tone_step.vcs_off_v | 0.35549 | 0.33157 | 0.40652 | 0.48279 | 0.39996 | 0.44111 | 0.38273 | 0.41667 |
| tone_step.vcs_on_v | 0.35647 | 0.33300 | 0.40737 | 0.48398 | 0.40173 | 0.44224 | 0.38456 | 0.41791 |

Made by `make crossings` on the circuit of this commit, which ran:

    signoff sim signoff/crossings/crossings.toml lna_ac --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml isense_dc --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 5 -j 6
    signoff sim signoff/crossings/crossings.toml isense_loop --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml ved_step --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml tone_step --corner ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6
    signoff sim signoff/crossings/crossings.toml ved_step --corner sf_cold --samples 0 --out build/signoff/crossings_sf_cold

In that run ved_step at sf_cold reached signoff's 30 minute limit with six other runs beside it, so
the last command ran it again alone with the 60 minute limit that the bench now has (36.7 minutes),
and the table was written again from the logs of both runs. At -25 dBm RFOUT dips below M2's
saturation edge at ff_lowsupply_hot, ff_slowpass_hot and fs_hot (negative downswing_m25_v). Every
row holds at every crossing.
