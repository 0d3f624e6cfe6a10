# Model: the compression law and the intercept

The model's amplitude law is Rapp compression (GAIN_DB, OUT_SAT, SHARPNESS). Its first fit held the
exponent at 1, so that the law had a cubic leading term, and fitted the limit on every level up to
-12 dBm. The limit came out at 2.36 V peak, twice the supply, and the law's own two-tone read -4 to
-8 dBm over the corners. The transistor two-tone (bench/two_tone.sp, 2.43 and 2.45 GHz at -25 dBm
each) reads -11.27 dBm at tt on the extraction and -9.29 dBm on the schematic.

There were two causes. The model's RFIN is H_SOURCE times the EMF and does not compress as the input
network does (RFIN per EMF falls about 1.3 dB by -15 dBm), so above P1dB the model's RFOUT must read
high to follow the transistors' gain, and the levels there pulled the limit up. Second, a memoryless
amplitude law cannot give the transistors' IM3 within the 0.5 dB gain row. On the levels of the tt
extraction, an exponent fitted to the gain and the two-tone together leaves 0.74 dB of gain error.
With the limit held below the supply, the fit to the gain alone puts its products 35.3 dB below the
tones, against 27.5 dB for the transistors.

The products do not come from memory. With the tones 5, 10, 20 and 40 MHz apart (two_tone.sp with
the tones moved and the window lengthened to whole periods), the tt extraction reads 27.5 dB each
time. The level runs show a lag of RFOUT that grows with amplitude (3.3 degrees at -18 dBm on the tt
extraction). A static law made of the measured gains and lags, interpolated between the levels,
reads 33.0 dB. The levels are 3 dB apart and do not pin the curvature near -19 dBm, where the
two-tone's envelope peaks, and that accounts for the rest.

The fit is now split in two:

- The amplitude law is fitted on the levels up to P1dB only, where gain_err_db is judged, with
  SHARPNESS free and OUT_SAT bounded by RFOUT's DC level from the DC run (1.094 V at tt, below the
  supply).
- AM_PM, a phase lag of RFOUT that grows with the square of RFIN, is fitted so that the law's own
  two-tone at -25 dBm per tone gives the transistors' intercept. The lag changes no amplitude, so
  gain_err_db, Vcs and Ved do not see it, and the windows and bist_tb do not carry it.

These figures come from `signoff sim signoff/crestsense.toml model --corner tt,slow_hot` on the
extraction, one corner at a time.

| Figure | tt | slow_hot |
|---|---|---|
| gain_err_db | 0.059 dB | 0.046 dB |
| iip3_dbm (model) | -11.27 dBm | -10.39 dBm |
| iip3_transistor_dbm | -11.27 dBm | -10.39 dBm |
| GAIN_DB, OUT_SAT, SHARPNESS | 17.06 dB, 1.094 V, 2.01 | 16.53 dB, 1.034 V, 1.90 |
| AM_PM | 13.1 rad/V^2 | 10.4 rad/V^2 |

The fitted AM_PM lags 11 degrees at -18 dBm, more than the level runs show, because it stands in
for the curvature as well. It is fitted at one level, so away from -25 dBm per tone the model's
intercept follows a cubic law and the transistors' need not. Above P1dB the law compresses harder
than the transistors (0.7 dB more at -15 dBm on the tt extraction), because its limit sits at
RFOUT's DC level.
