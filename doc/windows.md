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
| VED_QUIET_MAX | 510 | VEDRAW with the tone off above it reads inconclusive (a received signal) |
| AGREE_CODES | 4 | the two tone-off readings of Vcs and of VEDRAW agree within it |
| GUARD_CODES | 6 | the pair means of the tone-on VED readings agree within it |
| REF_RISE_MIN_RESET | 148 | VEDREF's amplified rise below it reads no_tone |
| RATIO_LO_RESET | 167 | production window on the ratio code, low end |
| RATIO_HI_RESET | 314 | production window on the ratio code, high end |
| FIELD_LO_RESET | 201 | field window, low end, in 1/256 of the stored ratio |
| FIELD_HI_RESET | 292 | field window, high end, in 1/256 of the stored ratio |
| NOREF_LO_RESET | 72 | no_reference window on the ratio code, low end |
| NOREF_HI_RESET | 563 | no_reference window on the ratio code, high end |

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
(0.6666 against 0.9789 at tt), so mismatch scales a rise by its fraction of the nominal run and
shifts a level. The rises take the widest of the three sample sets. Rises are in ideal ADC codes
(1.0 V over 1024), and the ratio is rise_ratio.

| Run | Netlist | Vcs off (V) | Vcs on (V) | VEDRAW off (V) | VED rise | VEDREF rise | Ratio |
|---|---|---|---|---|---|---|---|
| fast_cold | extraction | 0.3786 | 0.3793 | 0.3571 | 223.7 | 281.8 | 0.7940 |
| ff_lowsupply_hot | extraction | 0.3969 | 0.3974 | 0.3631 | 171.1 | 219.4 | 0.7801 |
| ff_slowpass_hot | extraction | 0.4693 | 0.4700 | 0.4286 | 242.3 | 237.8 | 1.0189 |
| fs_cold | extraction | 0.3905 | 0.3914 | 0.3697 | 275.2 | 288.9 | 0.9524 |
| fs_hot | extraction | 0.4299 | 0.4305 | 0.3936 | 225.2 | 235.2 | 0.9575 |
| sf_cold | extraction | 0.3738 | 0.3746 | 0.3650 | 278.5 | 293.1 | 0.9502 |
| sf_hot | extraction | 0.4060 | 0.4066 | 0.3883 | 222.2 | 235.3 | 0.9441 |
| slow_cold | extraction | 0.3818 | 0.3828 | 0.3713 | 320.3 | 306.7 | 1.0443 |
| slow_hot | extraction | 0.4099 | 0.4106 | 0.3989 | 229.4 | 236.1 | 0.9715 |
| ss_fastpass_cold | extraction | 0.3242 | 0.3249 | 0.3139 | 208.9 | 285.2 | 0.7324 |
| ss_fastpass_hot | extraction | 0.3469 | 0.3474 | 0.3377 | 158.9 | 219.8 | 0.7230 |
| tt | extraction | 0.3927 | 0.3935 | 0.3754 | 267.7 | 273.5 | 0.9789 |
| ff_cold_low | extraction | 0.3578 | 0.3585 | 0.3405 | 207.0 | 273.7 | 0.7564 |
| ff_hot_high | extraction | 0.4205 | 0.4210 | 0.3772 | 189.4 | 228.6 | 0.8287 |
| ff_slowpass_cold_high | extraction | 0.4455 | 0.4466 | 0.4231 | 332.2 | 300.3 | 1.1062 |
| ff_slowpass_cold_low | extraction | 0.4210 | 0.4220 | 0.4029 | 308.0 | 291.9 | 1.0550 |
| ff_slowpass_hot_high | extraction | 0.4970 | 0.4977 | 0.4454 | 266.9 | 247.7 | 1.0778 |
| ff_slowpass_typical | extraction | 0.4484 | 0.4494 | 0.4209 | 312.2 | 282.1 | 1.1064 |
| ff_typical | extraction | 0.3806 | 0.3813 | 0.3556 | 217.4 | 264.6 | 0.8216 |
| fs_typical | extraction | 0.4028 | 0.4036 | 0.3774 | 271.8 | 274.3 | 0.9906 |
| sf_typical | extraction | 0.3835 | 0.3843 | 0.3727 | 273.4 | 277.4 | 0.9855 |
| ss_cold_high | extraction | 0.4075 | 0.4086 | 0.3933 | 349.9 | 315.4 | 1.1093 |
| ss_fastpass_cold_high | extraction | 0.3460 | 0.3467 | 0.3313 | 231.5 | 295.3 | 0.7838 |
| ss_fastpass_hot_high | extraction | 0.3727 | 0.3732 | 0.3528 | 189.4 | 236.3 | 0.8014 |
| ss_fastpass_typical | extraction | 0.3428 | 0.3435 | 0.3306 | 218.9 | 273.8 | 0.7994 |
| ss_hot_high | extraction | 0.4403 | 0.4412 | 0.4177 | 271.1 | 255.3 | 1.0619 |
| ss_typical | extraction | 0.4042 | 0.4052 | 0.3919 | 321.4 | 293.2 | 1.0961 |
| tt_cold_high | extraction | 0.3927 | 0.3936 | 0.3766 | 282.3 | 292.5 | 0.9651 |
| tt_cold_low | extraction | 0.3694 | 0.3702 | 0.3578 | 258.7 | 282.7 | 0.9150 |
| tt_hot_high | extraction | 0.4304 | 0.4311 | 0.3990 | 232.8 | 239.7 | 0.9715 |
| tt_hot_low | extraction | 0.4037 | 0.4043 | 0.3830 | 205.5 | 226.8 | 0.9064 |
| ss_cold_high_tone_peak_0.2104 | extraction | 0.4075 | 0.4083 | 0.3933 | 261.0 | 232.8 | 1.1212 |
| ss_cold_high_tone_peak_0.2971 | extraction | 0.4075 | 0.4091 | 0.3933 | 461.2 | 420.0 | 1.0981 |
| ss_fastpass_hot_tone_peak_0.2104 | extraction | 0.3469 | 0.3473 | 0.3377 | 114.4 | 159.3 | 0.7181 |
| ss_fastpass_hot_tone_peak_0.2971 | extraction | 0.3469 | 0.3476 | 0.3377 | 217.0 | 297.9 | 0.7286 |
| tt_tone_peak_0.2104 | extraction | 0.3927 | 0.3933 | 0.3754 | 198.4 | 202.0 | 0.9820 |
| tt_tone_peak_0.2971 | extraction | 0.3927 | 0.3938 | 0.3754 | 358.1 | 366.2 | 0.9778 |
| tt_vswr_2.0_vswr_phase_0.0 | extraction | 0.3927 | 0.3932 | 0.3754 | 169.7 | 272.2 | 0.6235 |
| tt_vswr_2.0_vswr_phase_45.0 | extraction | 0.3927 | 0.3935 | 0.3754 | 293.1 | 270.4 | 1.0837 |
| tt_vswr_2.0_vswr_phase_90.0 | extraction | 0.3927 | 0.3940 | 0.3754 | 419.1 | 271.2 | 1.5452 |
| tt_vswr_2.0_vswr_phase_135.0 | extraction | 0.3927 | 0.3942 | 0.3754 | 472.9 | 274.4 | 1.7234 |
| tt_vswr_2.0_vswr_phase_180.0 | extraction | 0.3927 | 0.3941 | 0.3754 | 421.0 | 278.7 | 1.5105 |
| tt_vswr_2.0_vswr_phase_225.0 | extraction | 0.3927 | 0.3936 | 0.3754 | 292.5 | 278.8 | 1.0491 |
| tt_vswr_2.0_vswr_phase_270.0 | extraction | 0.3927 | 0.3932 | 0.3754 | 168.9 | 278.0 | 0.6075 |
| tt_vswr_2.0_vswr_phase_315.0 | extraction | 0.3927 | 0.3930 | 0.3754 | 118.8 | 275.8 | 0.4308 |
| tt | schematic | 0.3927 | 0.3933 | 0.3754 | 212.4 | 318.6 | 0.6666 |

The mismatch samples are fitted with a normal distribution. Each mismatch spread below is
4.5 sigma of that fit, taken against the nominal run of the same netlist and crossing.

| Samples | Figure | Nominal | Least | Most | Mean | Sigma | Sigma (%) |
|---|---|---|---|---|---|---|---|
| tt, schematic | vcs_off_v | 0.39271 | 0.37032 | 0.4136 | 0.39189 | 0.0114 | 2.90 |
| tt, schematic | vcs_on_v | 0.39332 | 0.37095 | 0.41419 | 0.39251 | 0.0114 | 2.90 |
| tt, schematic | ved_off_v | 0.37537 | 0.3506 | 0.38851 | 0.37468 | 0.0101 | 2.71 |
| tt, schematic | amp_rise_codes | 212.38 | 206.78 | 218.54 | 212.89 | 3.01 | 1.41 |
| tt, schematic | ref_amp_rise_codes | 318.61 | 314.62 | 321.87 | 318.94 | 1.58 | 0.50 |
| tt, schematic | rise_ratio | 0.6666 | 0.6493 | 0.6856 | 0.6675 | 0.00965 | 1.45 |
| ss_fastpass_hot, extraction | amp_rise_codes | 158.89 | 152.34 | 162.33 | 159.07 | 2.53 | 1.59 |
| ss_fastpass_hot, extraction | ref_amp_rise_codes | 219.77 | 215.52 | 222.99 | 219.54 | 1.85 | 0.84 |
| ss_fastpass_hot, extraction | rise_ratio | 0.723 | 0.6947 | 0.7411 | 0.72456 | 0.0109 | 1.51 |
| ss_cold_high, extraction | amp_rise_codes | 349.88 | 338.8 | 357.2 | 350.58 | 4.42 | 1.26 |
| ss_cold_high, extraction | ref_amp_rise_codes | 315.41 | 310.71 | 317.57 | 314.83 | 1.82 | 0.58 |
| ss_cold_high, extraction | rise_ratio | 1.1093 | 1.0801 | 1.141 | 1.1136 | 0.0156 | 1.40 |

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
| Vcs, least | 0.2722 V | VCS_LO_RESET = 273 |
| Vcs, most | 0.5493 V | VCS_HI_RESET = 571 |
| VEDRAW with the tone off, most | 0.4904 V | VED_QUIET_MAX = 510 |
| VEDREF rise, least | 151.1 codes | REF_RISE_MIN_RESET = 148 |

## Ratio windows

Each window spans the ratio over its set and is then widened by the ADC's difference error of
+-1.5 LSB on both rises, taken at the least rises that the set holds (and at 1 % full-scale
error, which otherwise cancels in the ratio). Codes are rounded outward.
Note that the ADC's figure is given for two codes less than 100 apart, and that the least rises
of 106.3 codes and more below are larger. The figure is used there as it stands.

- Production: every healthy run on a 50 ohm board (the corners, the crossings and the field runs),
  each end scaled by the tone level's worst effect and by 4.5 sigma of mismatch at the crossing
  that holds it.
- No reference: production scaled by the 2:1 circle's span, each phase's ratio against the
  50 ohm ratio at tt.
- Field: each process's spread corners against its own reference at 27 C and 1.2 V, the worst
  over the processes, scaled by the ratio's widest change from one end of the tone's range to the
  other (at tt or at either end of the production span), since the stored and the present
  reading can each see any tone level. Mismatch does not enter, because the part is its own
  reference, but the least rises include it and the circle's lowest phase, since the part's own
  board can be anywhere on the circle. The difference error enters twice (the stored and the
  present reading), and the rounding of both ratio codes once each.

| Set | Ratio span | Least VED rise | Least VEDREF rise | Guard | Window | Window (dB) |
|---|---|---|---|---|---|---|
| Production | 0.6709 to 1.1963 | 106.3 | 152.9 | -0.21 / +0.21 dB | 167 to 314 | +-2.74 about 0.8945 |
| No reference | 0.2952 to 2.1061 | 47.2 | 151.1 | -0.37 / +0.36 dB | 72 to 563 | +-8.93 about 0.7865 |
| Field | 0.8681 to 1.0333 of own | 47.2 | 151.1 | -0.73 / +0.73 dB | 201 to 292 | -2.10 / +1.14 around own |

The healthy runs on a 50 ohm board read a ratio of 0.7230 (ss_fastpass_hot) to 1.1093 (ss_cold_high).
At ss_fastpass_hot the tone's level moves the ratio by -0.06 dB and 4.5 sigma of mismatch by -0.59 dB,
and at ss_cold_high by +0.09 dB and +0.56 dB.

The field's worst changes are -1.05 dB at slow_hot and +0.10 dB at ss_cold_high.
The tone's range moves the ratio by -0.18 / +0.18 dB, and rounding the ratio codes at the least ratio
(0.283) moves it by -0.12 / +0.12 dB.
Every field run reads inside the production window on ideal codes.
Every field run reads inside the no_reference window on ideal codes.

| Field reference | Ratio | Spread corners (change in dB) |
|---|---|---|
| tt | 0.9789 | tt_cold_low -0.59, tt_cold_high -0.12, tt_hot_low -0.67, tt_hot_high -0.07 |
| ss_typical | 1.0961 | slow_cold -0.42, slow_hot -1.05, ss_cold_high +0.10, ss_hot_high -0.28 |
| ff_typical | 0.8216 | fast_cold -0.30, ff_cold_low -0.72, ff_lowsupply_hot -0.45, ff_hot_high +0.07 |
| ss_fastpass_typical | 0.7994 | ss_fastpass_hot -0.87, ss_fastpass_cold -0.76, ss_fastpass_cold_high -0.17, ss_fastpass_hot_high +0.02 |
| ff_slowpass_typical | 1.1064 | ff_slowpass_hot -0.72, ff_slowpass_cold_low -0.41, ff_slowpass_cold_high -0.00, ff_slowpass_hot_high -0.23 |
| fs_typical | 0.9906 | fs_cold -0.34, fs_hot -0.30 |
| sf_typical | 0.9855 | sf_cold -0.32, sf_hot -0.37 |

## Distance from healthy parts

For each limit that carries mismatch, the distance in sigma of the mismatch fit from the nearest
healthy extreme without mismatch (the fitted mean's offset included) to the level at which the
ADC's worst reading first reaches the limit. The ratio's ends take the samples and the tone level
of their own crossings (ss_fastpass_hot and ss_cold_high).

| Limit | Code | Sigma | Distance (sigma) |
|---|---|---|---|
| VCS_LO_RESET | 273 | 11.38 mV | 4.62 |
| VCS_HI_RESET | 571 | 11.38 mV | 4.61 |
| REF_RISE_MIN_RESET | 148 | 0.78 codes | 8.26 |
| RATIO_LO_RESET | 167 | 0.0108 | 4.92 |
| RATIO_HI_RESET | 314 | 0.0157 | 4.69 |

## VSWR change in field mode

A change of the antenna's impedance after the reading was stored moves the ratio. The table gives
each phase of the 2:1 circle at tt on the extraction against a reading stored at 50 ohm, and
against one stored at 315 deg, the phase of least rise. The change is 20 log10 of the ratio
over the stored ratio, and a trip is judged as the controller does, on ideal ADC codes.

| Board now | Ratio | Against 50 ohm (dB) | Trips | Against 315 deg (dB) | Trips |
|---|---|---|---|---|---|
| 50 ohm | 0.9789 | +0.00 | no | +7.13 | yes |
| 0 deg | 0.6235 | -3.92 | yes | +3.21 | yes |
| 45 deg | 1.0837 | +0.88 | no | +8.01 | yes |
| 90 deg | 1.5452 | +3.96 | yes | +11.09 | yes |
| 135 deg | 1.7234 | +4.91 | yes | +12.04 | yes |
| 180 deg | 1.5105 | +3.77 | yes | +10.90 | yes |
| 225 deg | 1.0491 | +0.60 | no | +7.73 | yes |
| 270 deg | 0.6075 | -4.14 | yes | +2.99 | yes |
| 315 deg | 0.4308 | -7.13 | yes | +0.00 | no |

## Amplified rises

The highest level on each difference stage's output is its highest pedestal plus its largest rise
over every healthy run, the tone level, the board and mismatch. It must stay below 0.99 V, the
ADC's full scale less its 1 % error.

| Output | Least rise (codes) | Largest rise (codes) | Highest pedestal (V) | Highest level (V) |
|---|---|---|---|---|
| VED | 47.2 | 905.7 | 0.1746 | 1.0591 |
| VEDREF | 151.1 | 451.9 | 0.1746 | 0.6160 |

VED reaches 1.059 V with its largest rise (at ss_cold_high), the tone at +1.5 dB, the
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

The guard band and the table above come from `tclsh bist/windows.tcl noise` alone. The other
codes, the runs and the ratio windows above, and model/cases.svh, come from the last whole run,
on the circuit before the detector's bias filter and without the reading noise.
## Model cases

The model bench ran on the extraction at every corner and crossing and at each field reference.
Its fitted parameters are written to model/cases.svh, one case a corner by its name, which gives
bist_tb its healthy parts and a part's own reading at its process at 27 C.

Made by `tclsh bist/windows.tcl read 8` from these runs:

    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 8 --out build/windows/corners
    signoff sim signoff/field/field.toml tone_step --corner tt,ss_fastpass_hot,ss_cold_high --at tone_peak=0.2104,0.2971 --samples 0 -j 8 --out build/windows/tone
    signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 8 --out build/windows/vswr
    signoff sim signoff/field/field.toml tone_step --corner ss_typical,ff_typical,ss_fastpass_typical,ff_slowpass_typical,fs_typical,sf_typical,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_high,ss_fastpass_cold_high,ss_fastpass_hot_high,ff_slowpass_cold_low,ff_slowpass_cold_high,ff_slowpass_hot_high --samples 0 -j 8 --out build/windows/field
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 0 -j 8 --out build/windows/schematic
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 30 -j 8 --out build/windows/mismatch
    signoff sim signoff/field/field.toml tone_step --corner ss_fastpass_hot,ss_cold_high --at adc_settling=0 --samples 16 -j 8 --out build/windows/spread
    signoff sim signoff/field/field.toml model --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot,ss_typical,ff_typical,ss_fastpass_typical,ff_slowpass_typical,fs_typical,sf_typical --samples 0 -j 8 --out build/windows/model
