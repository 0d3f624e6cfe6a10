# Pass windows

The controller judges a part by the ratio of VED's amplified rise to VEDREF's, both read in ADC
codes, and by three levels that every mode shares: Vcs, VEDRAW with the tone off and the
reference rise. Its reset codes in rtl/bist_windows.svh are derived here from tone_step, the
bench that measures what the controller reads. This file, the header and model/cases.svh are
written by `make windows` (bist/windows.tcl).

| Code | Value | Meaning |
|---|---|---|
| VCS_LO_RESET | 273 | Vcs below it reads dead |
| VCS_HI_RESET | 571 | Vcs above it reads overcurrent |
| VED_QUIET_MAX | 500 | VEDRAW with the tone off above it reads inconclusive (a received signal) |
| AGREE_CODES | 4 | the two tone-off readings of Vcs and of VEDRAW agree within it |
| GUARD_CODES | 6 | the pair means of the tone-on VED readings agree within it |
| REF_RISE_MIN_RESET | 147 | VEDREF's amplified rise below it reads no_tone |
| RATIO_LO_RESET | 160 | production window on the ratio code, low end |
| RATIO_HI_RESET | 316 | production window on the ratio code, high end |
| FIELD_LO_RESET | 189 | field window, low end, in 1/256 of the stored ratio |
| FIELD_HI_RESET | 310 | field window, high end, in 1/256 of the stored ratio |
| NOREF_LO_RESET | 68 | no_reference window on the ratio code, low end |
| NOREF_HI_RESET | 566 | no_reference window on the ratio code, high end |

## Runs

Every run below is tone_step on a 50 ohm board unless its name says otherwise, on the rejoined
extraction unless it is marked schematic. The field runs are the references at 27 C and 1.2 V and
the spread corners of signoff/field/field.toml, which take tt, ss and ff, and ss and ff against
their passives, to both supply and both temperature ends. The tone level runs at +-1.5 dB at tt
and at the crossings where the ratio reads lowest and highest (ss_fastpass_hot and ss_cold_high), and
the board at eight phases of the 2:1 VSWR circle, 45 deg apart, at tt.

The ratio's mismatch ran 16 fixed-seed samples at ss_fastpass_hot and at ss_cold_high, without
the ADC's track phases, and each end of the production window takes the spread of its own
crossing. The levels (Vcs, VEDRAW and the reference rise) take 30 fixed-seed samples at tt on
the schematic, against the schematic's own nominal run. Its ratio differs from the extraction's
(0.6605 against 0.9789 at tt), so mismatch scales a rise by its fraction of the nominal run and
shifts a level. The rises take the widest of the three sample sets. Rises are in ideal ADC codes
(1.0 V over 1024), and the ratio is rise_ratio.

| Run | Netlist | Vcs off (V) | Vcs on (V) | VEDRAW off (V) | VED rise | VEDREF rise | Ratio |
|---|---|---|---|---|---|---|---|
| fast_cold | extraction | 0.3786 | 0.3792 | 0.3571 | 221.9 | 282.3 | 0.7861 |
| ff_lowsupply_hot | extraction | 0.3969 | 0.3974 | 0.3631 | 170.3 | 219.2 | 0.7770 |
| ff_slowpass_hot | extraction | 0.4693 | 0.4700 | 0.4286 | 241.6 | 237.0 | 1.0196 |
| fs_cold | extraction | 0.3905 | 0.3914 | 0.3697 | 276.2 | 290.4 | 0.9512 |
| fs_hot | extraction | 0.4299 | 0.4304 | 0.3936 | 225.9 | 236.0 | 0.9573 |
| sf_cold | extraction | 0.3738 | 0.3746 | 0.3650 | 281.0 | 295.7 | 0.9502 |
| sf_hot | extraction | 0.4060 | 0.4066 | 0.3883 | 223.5 | 236.7 | 0.9442 |
| slow_cold | extraction | 0.3818 | 0.3828 | 0.3713 | 322.9 | 309.0 | 1.0448 |
| slow_hot | extraction | 0.4099 | 0.4106 | 0.3989 | 231.7 | 238.3 | 0.9723 |
| ss_fastpass_cold | extraction | 0.3242 | 0.3249 | 0.3139 | 211.2 | 288.3 | 0.7325 |
| ss_fastpass_hot | extraction | 0.3469 | 0.3474 | 0.3377 | 160.9 | 222.4 | 0.7235 |
| tt | extraction | 0.3927 | 0.3935 | 0.3754 | 269.9 | 275.7 | 0.9789 |
| ff_cold_low | extraction | 0.3578 | 0.3585 | 0.3405 | 205.0 | 273.9 | 0.7484 |
| ff_hot_high | extraction | 0.4205 | 0.4209 | 0.3773 | 188.9 | 229.3 | 0.8238 |
| ff_slowpass_cold_high | extraction | 0.4455 | 0.4466 | 0.4231 | 333.1 | 302.0 | 1.1033 |
| ff_slowpass_cold_low | extraction | 0.4210 | 0.4220 | 0.4029 | 309.3 | 293.5 | 1.0539 |
| ff_slowpass_hot_high | extraction | 0.4970 | 0.4977 | 0.4454 | 267.0 | 247.8 | 1.0771 |
| ff_slowpass_typical | extraction | 0.4484 | 0.4493 | 0.4209 | 313.1 | 283.4 | 1.1048 |
| ff_typical | extraction | 0.3807 | 0.3812 | 0.3556 | 216.3 | 265.1 | 0.8161 |
| fs_typical | extraction | 0.4028 | 0.4036 | 0.3774 | 274.0 | 276.6 | 0.9905 |
| sf_typical | extraction | 0.3835 | 0.3843 | 0.3727 | 275.6 | 279.6 | 0.9856 |
| ss_cold_high | extraction | 0.4075 | 0.4086 | 0.3933 | 351.6 | 317.3 | 1.1081 |
| ss_fastpass_cold_high | extraction | 0.3460 | 0.3467 | 0.3313 | 230.6 | 296.5 | 0.7776 |
| ss_fastpass_hot_high | extraction | 0.3727 | 0.3732 | 0.3528 | 188.4 | 236.1 | 0.7978 |
| ss_fastpass_typical | extraction | 0.3428 | 0.3434 | 0.3306 | 218.9 | 274.7 | 0.7971 |
| ss_hot_high | extraction | 0.4403 | 0.4411 | 0.4177 | 270.9 | 254.8 | 1.0631 |
| ss_typical | extraction | 0.4042 | 0.4052 | 0.3919 | 322.0 | 293.4 | 1.0974 |
| tt_cold_high | extraction | 0.3927 | 0.3935 | 0.3766 | 283.4 | 293.9 | 0.9644 |
| tt_cold_low | extraction | 0.3694 | 0.3702 | 0.3578 | 261.0 | 285.2 | 0.9152 |
| tt_hot_high | extraction | 0.4304 | 0.4310 | 0.3990 | 233.5 | 240.4 | 0.9714 |
| tt_hot_low | extraction | 0.4037 | 0.4043 | 0.3830 | 207.4 | 228.7 | 0.9067 |
| ss_cold_high_tone_peak_0.2104 | extraction | 0.4075 | 0.4083 | 0.3933 | 260.8 | 233.6 | 1.1165 |
| ss_cold_high_tone_peak_0.2971 | extraction | 0.4075 | 0.4091 | 0.3933 | 464.3 | 422.5 | 1.0989 |
| ss_fastpass_hot_tone_peak_0.2104 | extraction | 0.3469 | 0.3473 | 0.3377 | 115.8 | 161.2 | 0.7186 |
| ss_fastpass_hot_tone_peak_0.2971 | extraction | 0.3469 | 0.3476 | 0.3377 | 219.8 | 301.4 | 0.7291 |
| tt_tone_peak_0.2104 | extraction | 0.3927 | 0.3932 | 0.3754 | 198.5 | 202.7 | 0.9791 |
| tt_tone_peak_0.2971 | extraction | 0.3927 | 0.3938 | 0.3754 | 361.2 | 369.3 | 0.9782 |
| tt_vswr_2.0_vswr_phase_0.0 | extraction | 0.3927 | 0.3931 | 0.3754 | 169.3 | 272.4 | 0.6214 |
| tt_vswr_2.0_vswr_phase_45.0 | extraction | 0.3927 | 0.3935 | 0.3754 | 294.2 | 271.4 | 1.0839 |
| tt_vswr_2.0_vswr_phase_90.0 | extraction | 0.3927 | 0.3940 | 0.3754 | 422.2 | 273.0 | 1.5465 |
| tt_vswr_2.0_vswr_phase_135.0 | extraction | 0.3927 | 0.3942 | 0.3754 | 477.3 | 276.7 | 1.7252 |
| tt_vswr_2.0_vswr_phase_180.0 | extraction | 0.3927 | 0.3940 | 0.3754 | 422.9 | 279.8 | 1.5117 |
| tt_vswr_2.0_vswr_phase_225.0 | extraction | 0.3927 | 0.3936 | 0.3754 | 292.7 | 279.9 | 1.0455 |
| tt_vswr_2.0_vswr_phase_270.0 | extraction | 0.3927 | 0.3931 | 0.3754 | 166.3 | 277.7 | 0.5990 |
| tt_vswr_2.0_vswr_phase_315.0 | extraction | 0.3927 | 0.3930 | 0.3754 | 117.0 | 275.0 | 0.4254 |
| tt | schematic | 0.3927 | 0.3933 | 0.3754 | 210.8 | 319.2 | 0.6605 |

The mismatch samples are fitted with a normal distribution. Each mismatch spread below is
4.5 sigma of that fit, taken against the nominal run of the same netlist and crossing.

| Samples | Figure | Nominal | Least | Most | Mean | Sigma | Sigma (%) |
|---|---|---|---|---|---|---|---|
| tt, schematic | vcs_off_v | 0.39271 | 0.37032 | 0.4136 | 0.39189 | 0.0114 | 2.90 |
| tt, schematic | vcs_on_v | 0.39328 | 0.37091 | 0.41414 | 0.39246 | 0.0114 | 2.90 |
| tt, schematic | ved_off_v | 0.37537 | 0.35481 | 0.38715 | 0.37449 | 0.00808 | 2.16 |
| tt, schematic | amp_rise_codes | 210.81 | 205.98 | 215.56 | 211.2 | 2.68 | 1.27 |
| tt, schematic | ref_amp_rise_codes | 319.17 | 314.96 | 322.46 | 319.03 | 1.85 | 0.58 |
| tt, schematic | rise_ratio | 0.6605 | 0.6452 | 0.6806 | 0.66201 | 0.00948 | 1.43 |
| ss_fastpass_hot, extraction | amp_rise_codes | 160.88 | 154.45 | 164.12 | 161.02 | 2.45 | 1.52 |
| ss_fastpass_hot, extraction | ref_amp_rise_codes | 222.37 | 218.05 | 225.69 | 222.43 | 1.9 | 0.85 |
| ss_fastpass_hot, extraction | rise_ratio | 0.7235 | 0.6989 | 0.7431 | 0.72397 | 0.0129 | 1.78 |
| ss_cold_high, extraction | amp_rise_codes | 351.59 | 340.33 | 358.52 | 352.16 | 4.59 | 1.30 |
| ss_cold_high, extraction | ref_amp_rise_codes | 317.29 | 314.6 | 319.56 | 316.95 | 1.48 | 0.47 |
| ss_cold_high, extraction | rise_ratio | 1.1081 | 1.079 | 1.1328 | 1.1111 | 0.0153 | 1.38 |

## Levels

Vcs (both tone states), VEDRAW with the tone off and the reference rise are judged in every
mode, so their spread is taken over every healthy run: the extremes of the corners, crossings and
field runs, shifted by the worst that the tone level does at tt and at the ratio's ends, by the
worst that the board does at tt and by 4.5 sigma of mismatch. A level's code holds every code
that the ADC (1.0 V full scale +-1 %, INL +-2 LSB) can give inside that spread. The reference
rise is a difference of two codes and carries the full-scale error and the difference error of
+-1.5 LSB.

| Level | Spread | Code |
|---|---|---|
| Vcs, least | 0.2721 V | VCS_LO_RESET = 273 |
| Vcs, most | 0.5492 V | VCS_HI_RESET = 571 |
| VEDRAW with the tone off, most | 0.4809 V | VED_QUIET_MAX = 500 |
| VEDREF rise, least | 150.4 codes | REF_RISE_MIN_RESET = 147 |

## Ratio windows

Each window spans the ratio over its set and is then widened by the ADC's difference error of
+-1.5 LSB on both rises, taken at the least rises that the set holds (and at 1 % full-scale
error, which otherwise cancels in the ratio). Codes are rounded outward.
Note that the ADC's figure is given for two codes less than 100 apart, and that the least rises
of 108.0 codes and more below are larger. The figure is used there as it stands.

- Production: every healthy run on a 50 ohm board (the corners, the crossings and the field runs),
  each end scaled by the tone level's worst effect and by 4.5 sigma of mismatch and one test's
  reading noise in root sum of squares, both at the crossing that holds it.
- No reference: production scaled by the 2:1 circle's span, each phase's ratio against the
  50 ohm ratio at tt.
- Field: each process's spread corners against its own reference at 27 C and 1.2 V, the worst
  over the processes, scaled by the ratio's widest change from one end of the tone's range to the
  other (at tt or at either end of the production span), since the stored and the present
  reading can each see any tone level. Mismatch does not enter, because the part is its own
  reference, but the least rises include it and the circle's lowest phase, since the part's own
  board can be anywhere on the circle. The difference error enters twice (the stored and the
  present reading), in root sum of squares with 4.5 sigma of both readings' noise, and the
  rounding of both ratio codes once each. The noise is taken at the least rises of the field runs
  with the tone at its low end on a 50 ohm board, not at the circle's lowest phase.

| Set | Ratio span | Least VED rise | Least VEDREF rise | Guard | Window | Window (dB) |
|---|---|---|---|---|---|---|
| Production | 0.6437 to 1.2019 | 108.0 | 152.8 | -0.21 / +0.21 dB | 160 to 316 | +-2.96 about 0.8783 |
| No reference | 0.2797 to 2.1183 | 46.8 | 150.4 | -0.37 / +0.36 dB | 68 to 566 | +-9.20 about 0.7663 |
| Field | 0.8720 to 1.0259 of own | 46.8 | 150.4 | -1.31 / +1.31 dB | 189 to 310 | -2.64 / +1.66 around own |

The healthy runs on a 50 ohm board read a ratio of 0.7235 (ss_fastpass_hot) to 1.1081 (ss_cold_high).
At ss_fastpass_hot the tone's level moves the ratio by -0.06 dB and 4.5 sigma of mismatch by -0.96 dB,
and at ss_cold_high by +0.07 dB and +0.64 dB.

The field's worst changes are -1.05 dB at slow_hot and +0.08 dB at ss_cold_high.
The tone's range moves the ratio by -0.14 / +0.14 dB, and rounding the ratio codes at the least ratio
(0.268) moves it by -0.13 / +0.13 dB.
Every field run reads inside the production window on ideal codes.
Every field run reads inside the no_reference window on ideal codes.

| Field reference | Ratio | Spread corners (change in dB) |
|---|---|---|
| tt | 0.9789 | tt_cold_low -0.58, tt_cold_high -0.13, tt_hot_low -0.67, tt_hot_high -0.07 |
| ss_typical | 1.0974 | slow_cold -0.43, slow_hot -1.05, ss_cold_high +0.08, ss_hot_high -0.28 |
| ff_typical | 0.8161 | fast_cold -0.33, ff_cold_low -0.75, ff_lowsupply_hot -0.43, ff_hot_high +0.08 |
| ss_fastpass_typical | 0.7971 | ss_fastpass_hot -0.84, ss_fastpass_cold -0.73, ss_fastpass_cold_high -0.22, ss_fastpass_hot_high +0.01 |
| ff_slowpass_typical | 1.1048 | ff_slowpass_hot -0.70, ff_slowpass_cold_low -0.41, ff_slowpass_cold_high -0.01, ff_slowpass_hot_high -0.22 |
| fs_typical | 0.9905 | fs_cold -0.35, fs_hot -0.30 |
| sf_typical | 0.9856 | sf_cold -0.32, sf_hot -0.37 |

## Distance from healthy parts

For each limit that carries mismatch, the distance in sigma of the mismatch fit from the nearest
healthy extreme without mismatch (the fitted mean's offset included) to the level at which the
ADC's worst reading first reaches the limit. The ratio's ends take the samples and the tone level
of their own crossings (ss_fastpass_hot and ss_cold_high).

| Limit | Code | Sigma | Distance (sigma) |
|---|---|---|---|
| VCS_LO_RESET | 273 | 11.38 mV | 4.62 |
| VCS_HI_RESET | 571 | 11.38 mV | 4.62 |
| REF_RISE_MIN_RESET | 147 | 0.91 codes | 7.01 |
| RATIO_LO_RESET | 160 | 0.0168 | 4.83 |
| RATIO_HI_RESET | 316 | 0.0183 | 4.78 |

## VSWR change in field mode

A change of the antenna's impedance after the reading was stored moves the ratio. The table gives
each phase of the 2:1 circle at tt on the extraction against a reading stored at 50 ohm, and
against one stored at 315 deg, the phase of least rise. The change is 20 log10 of the ratio
over the stored ratio, and a trip is judged as the controller does, on ideal ADC codes.

| Board now | Ratio | Against 50 ohm (dB) | Trips | Against 315 deg (dB) | Trips |
|---|---|---|---|---|---|
| 50 ohm | 0.9789 | +0.00 | no | +7.24 | yes |
| 0 deg | 0.6214 | -3.95 | yes | +3.29 | yes |
| 45 deg | 1.0839 | +0.89 | no | +8.12 | yes |
| 90 deg | 1.5465 | +3.97 | yes | +11.21 | yes |
| 135 deg | 1.7252 | +4.92 | yes | +12.16 | yes |
| 180 deg | 1.5117 | +3.77 | yes | +11.01 | yes |
| 225 deg | 1.0455 | +0.57 | no | +7.81 | yes |
| 270 deg | 0.5990 | -4.27 | yes | +2.97 | yes |
| 315 deg | 0.4254 | -7.24 | yes | +0.00 | no |

## Amplified rises

The highest level on each difference stage's output is its highest pedestal plus its largest rise
over every healthy run, the tone level, the board and mismatch. It must stay below 0.99 V, the
ADC's full scale less its 1 % error.

| Output | Least rise (codes) | Largest rise (codes) | Highest pedestal (V) | Highest level (V) |
|---|---|---|---|---|
| VED | 46.8 | 908.4 | 0.1746 | 1.0617 |
| VEDREF | 150.4 | 453.6 | 0.1746 | 0.6176 |

VED reaches 1.062 V with its largest rise (at ss_cold_high), the tone at +1.5 dB, the
board at the circle's highest phase and 4.5 sigma of mismatch stacked.
Such a reading would clip at the ADC's top code.

## Reading noise

Every VED and VEDREF reading carries the difference stage's noise, an estimate from .noise
(reading_noise, 1 kHz to 1 GHz with ED_SAMPLE low), and its held sample drifts on leakage. Each
case's figures go to model/reading_noise.svh, which bist_tb's quiet tests draw from. make windows
derives the guard band and the windows for a budget of 1.6 mV (1.64 codes) a reading, which every
run below stays within.

The four pair means of a healthy part differ by the ADC's difference error on two means, by the
range that noise leaves on four means, taken at 3.24 sigma of one mean (exceeded in one attempt of
ten, so that all four attempts fail in one test of ten thousand), in root sum of squares, and by the
worst drift over the 8 readings of a pulse (0.92 codes). That gives GUARD_CODES = 6.

| Case | VED (mV rms) | VEDREF (mV rms) | VED drift (mV in 20 us) | VEDREF drift (mV in 20 us) |
|---|---|---|---|---|
| tt | 1.348 | 1.348 | +0.464 | +0.404 |
| slow_cold | 1.291 | 1.292 | +0.175 | +0.111 |
| slow_hot | 1.425 | 1.426 | +0.246 | +0.167 |
| fast_cold | 1.253 | 1.253 | +0.862 | +0.836 |
| ss_fastpass_hot | 1.282 | 1.283 | +0.225 | +0.182 |
| ss_fastpass_cold | 1.234 | 1.234 | +0.164 | +0.142 |
| ff_lowsupply_hot | 1.206 | 1.207 | +1.573 | +1.524 |
| ff_slowpass_hot | 1.319 | 1.320 | +1.356 | +1.264 |
| fs_cold | 1.251 | 1.252 | +0.243 | +0.193 |
| fs_hot | 1.377 | 1.378 | +0.409 | +0.334 |
| sf_cold | 1.276 | 1.277 | +0.526 | +0.478 |
| sf_hot | 1.313 | 1.314 | +0.923 | +0.855 |
| ss_typical | 1.423 | 1.423 | +0.225 | +0.145 |
| ff_typical | 1.299 | 1.299 | +1.196 | +1.159 |
| ss_fastpass_typical | 1.334 | 1.335 | +0.209 | +0.174 |
| ff_slowpass_typical | 1.269 | 1.270 | +1.031 | +0.942 |
| fs_typical | 1.387 | 1.387 | +0.307 | +0.244 |
| sf_typical | 1.316 | 1.317 | +0.726 | +0.668 |
| ss_cold_high | 1.364 | 1.365 | +0.195 | +0.120 |

One test's ratio scatters by 1.50 % at ss_fastpass_hot and 0.88 % at ss_cold_high (one sigma), and by 2.09 % at
the least field rises (115.8 and 158.9 codes).

## Model cases

The model bench ran on the extraction at every corner and crossing and at each field reference.
Its fitted parameters are written to model/cases.svh, one case a corner by its name, which gives
bist_tb its healthy parts and a part's own reading at its process at 27 C.

Made by `tclsh bist/windows.tcl read 3` from these runs:

    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 3 --out build/windows/corners
    signoff sim signoff/field/field.toml tone_step --corner tt,ss_fastpass_hot,ss_cold_high --at tone_peak=0.2104,0.2971 --samples 0 -j 3 --out build/windows/tone
    signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 3 --out build/windows/vswr
    signoff sim signoff/field/field.toml tone_step --corner ss_typical,ff_typical,ss_fastpass_typical,ff_slowpass_typical,fs_typical,sf_typical,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_high,ss_fastpass_cold_high,ss_fastpass_hot_high,ff_slowpass_cold_low,ff_slowpass_cold_high,ff_slowpass_hot_high --samples 0 -j 3 --out build/windows/field
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 0 -j 3 --out build/windows/schematic
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 30 -j 3 --out build/windows/mismatch
    signoff sim signoff/field/field.toml tone_step --corner ss_fastpass_hot,ss_cold_high --at adc_settling=0 --samples 16 -j 3 --out build/windows/spread
    signoff sim signoff/field/field.toml reading_noise --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot,ss_typical,ff_typical,ss_fastpass_typical,ff_slowpass_typical,fs_typical,sf_typical,ss_cold_high --samples 0 -j 3 --out build/windows/noise
    signoff sim signoff/field/field.toml model --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot,ss_typical,ff_typical,ss_fastpass_typical,ff_slowpass_typical,fs_typical,sf_typical,ss_cold_high --samples 0 -j 3 --out build/windows/model
