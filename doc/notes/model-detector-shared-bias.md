# Model bench: both detectors on one IBIAS in the detectors' run

Once refdet and the difference stages were in the model, model_rise_err_pct on the rejoined
extraction read 11.3 % at slow_hot, and 4.30 % at tt and 4.25 % at slow_cold. The model gave both
raw rises too high (31.90 against 28.98 mV on RFOUT's detector and 31.24 against 29.81 mV on refdet
at slow_hot), and rise_ratio 1.021 against 0.972. There were two causes, both in the detectors' block
run (bench/model_envdet.sp).

## Cause: the law's levels were still creeping

The block run kept the ADC's 2 pF on VEDRAW from its reset at 0 V and held ED_SAMPLE high, so the
sampling capacitor loaded VEDRAW as well. VEDRAW recovered from the reset through the rectifier and
was still rising by 4.1 mV in the last 30 ns of the 150 ns segment without signal at slow_hot (2.8 mV
at tt). The other segments crept by 0.9 to 1.4 mV. The fitted VED_ZERO came out 2.1 mV below the idle
level at slow_hot, and that offset adds to every rise.

tone_step puts no ADC on VEDRAW during the tone and floats the sampling capacitor once ED_SAMPLE has
fallen. VEDRAW then settles with a lag of 9 ns, and VED with one of 39 ns at slow_hot. A private copy
of tone_step that held the tone to 505 ns read its raw rises at 205 ns within 0.05 % of those at
505 ns, so tone_step itself is settled ("tone_step reads the rises before they settle" was written
before the difference stage took a bias of its own). With ED_SAMPLE low and nothing on VEDRAW, 150 ns
levels agree with 600 ns levels held with ED_SAMPLE high within 0.03 mV, so the pull of VED's swing
on VEDRAW ("where ED_SAMPLE falls in the detector run") no longer shows.

## Cause: the followers share IBIAS

Each follower's sink couples the follower's swing onto IBIAS, and the sink current then moves with
it, which changes the follower's gain at 2.44 GHz. Run alone, the detector put 5.6 mV of the tone on
IBIAS. In the top, REFIN leads RFOUT by 149 to 170 degrees over the corners, the two followers nearly
cancel, and IBIAS carries 1.1 mV at slow_hot. At slow_hot the follower's gain (BUFFER over its input) is 0.730 alone,
0.711 for RFOUT's detector and 0.743 for refdet in tone_step. For equal input amplitudes, RFOUT's
detector in the top reads 4.6 % below the lone detector's law and refdet 3.5 % above it (REFIN's DC
sits 42 mV higher, at VDDL, and accounts for part of this). A single law for both detectors cannot
give rise_ratio then.

## Fix

- model_envdet runs both detectors on one IBIAS. RFOUT's input is driven as before. REFIN is driven at
  its DC level from model_dc and at the amplitude ratio and phase against RFOUT that the tone run
  measures (ref_drive_ratio and ref_drive_phase_deg), so the tone run now goes in the first batch.
- VEDRAW carries no ADC, and ED_SAMPLE falls at 2 ns. The levels without signal and at 0.2 V are
  read at 40 and 190 ns, as tone_step reads the tone off and on. The other levels take 100 ns each.
  A level that still moves by more than 1 % of its rise, or 0.2 mV, over its last 30 ns fails.
- Each detector gets its own law. REF_SLOPE and REF_KNEE are new in crestsense_model and default to
  VED_SLOPE and VED_KNEE, so a part that is given neither behaves as before. Both leaves idle at the
  same level, so refdet keeps VED_ZERO.
- DS_GAIN and PEDESTAL come from the same step from 0 to 0.2 V, which replaces the separate step at
  940 ns. TAU_ED_NS is now VED's lag on that step (25 to 39 ns over the corners), because VEDRAW
  settles with a lag of 9 ns and the amplified outputs, which the model lags by TAU_ED_NS, are the
  slow ones.

The run covers 590 ns with two detectors, which costs about as much as the old 1090 ns with one. The
bench takes 8.5 CPU minutes at slow_hot before and after. A 20 ps step would halve the run but moved
the levels by up to 0.4 mV at tt, so the step stays at 10 ps.

## Results

From `signoff sim signoff/crestsense.toml model --corner tt,slow_cold,slow_hot,fast_cold -j 4`,
model against tone_step:

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| tone_rise_mv | 33.27 / 33.25 | 39.38 / 39.39 | 29.08 / 28.98 | 27.20 / 27.74 |
| ref_rise_mv | 34.00 / 33.96 | 37.74 / 37.73 | 29.87 / 29.81 | 34.97 / 34.89 |
| amp_rise_codes | 268.3 / 267.7 | 320.3 / 320.3 | 230.9 / 229.4 | 219.9 / 223.7 |
| ref_amp_rise_codes | 274.1 / 273.5 | 307.0 / 306.7 | 237.2 / 236.1 | 282.7 / 281.8 |
| rise_ratio | 0.9787 / 0.9789 | 1.0433 / 1.0443 | 0.9736 / 0.9715 | 0.7778 / 0.7940 |
| model_rise_err_pct | 0.33 % | 1.46 % | 1.88 % | -2.04 % |
| gain_err_db | 0.051 dB | 0.050 dB | 0.046 dB | 0.071 dB |

At tt, slow_cold and slow_hot the worst figure is now vcs_off_v, which this change does not touch.
At fast_cold the tone's rise is 1.95 % low because the model's RFOUT at the tone is 1.3 % below
tone_step's, while refdet's rise agrees within 0.21 %.

The law's shape is not the limit. Its three parameters leave at most 0.45 mV of residual over the six
levels, about 1 % of the rise at the tone, and the raw rises agree within 0.35 % where the input
amplitude is right.
