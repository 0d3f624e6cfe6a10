# Pass windows

The controller's reset codes come from tone_step, the bench that measures what the controller
reads: Vcs with the tone off and on, Ved with the tone off, and the tone rise of Ved. This file and
rtl/bist_windows.svh are written by `make windows` (bist/windows.tcl).

## Runs

The corners and crossings run on the extraction of each drawn leaf. The tone level (+-1.5 dB) and
the board on the 2:1 VSWR circle (eight reflection phases, 45 deg apart) run at tt on the extraction.
Mismatch runs 30 fixed-seed samples at tt on the schematic, against the schematic's own nominal run,
because 30 extracted transients would take hours. Each shift seen at tt is added to the extremes of
the corners and crossings, and each ratio of the rise is applied to its smallest value.

| Run | Vcs off (V) | Vcs on (V) | Tone rise (mV) | Ved off (V) |
|---|---|---|---|---|
| fast_cold | 0.3866 | 0.3872 | 24.22 | 0.3571 |
| ff_lowsupply_hot | 0.4066 | 0.4069 | 19.42 | 0.3632 |
| ff_slowpass_hot | 0.4828 | 0.4835 | 24.34 | 0.4287 |
| fs_cold | 0.4000 | 0.4008 | 28.62 | 0.3697 |
| fs_hot | 0.4411 | 0.4417 | 23.83 | 0.3937 |
| sf_cold | 0.3827 | 0.3836 | 29.43 | 0.3650 |
| sf_hot | 0.4167 | 0.4173 | 24.05 | 0.3883 |
| slow_cold | 0.3921 | 0.3931 | 32.70 | 0.3713 |
| slow_hot | 0.4219 | 0.4227 | 24.27 | 0.3989 |
| ss_fastpass_cold | 0.3316 | 0.3322 | 23.57 | 0.3139 |
| ss_fastpass_hot | 0.3555 | 0.3559 | 19.22 | 0.3377 |
| tt | 0.4028 | 0.4035 | 28.23 | 0.3754 |
| tt_tone_peak_0.2104 | 0.4028 | 0.4033 | 20.60 | 0.3754 |
| tt_tone_peak_0.2971 | 0.4028 | 0.4038 | 38.15 | 0.3754 |
| tt_vswr_2.0_vswr_phase_0.0 | 0.4028 | 0.4032 | 15.91 | 0.3754 |
| tt_vswr_2.0_vswr_phase_135.0 | 0.4028 | 0.4042 | 48.63 | 0.3754 |
| tt_vswr_2.0_vswr_phase_180.0 | 0.4028 | 0.4041 | 45.58 | 0.3754 |
| tt_vswr_2.0_vswr_phase_225.0 | 0.4028 | 0.4037 | 34.25 | 0.3754 |
| tt_vswr_2.0_vswr_phase_270.0 | 0.4028 | 0.4033 | 20.93 | 0.3754 |
| tt_vswr_2.0_vswr_phase_315.0 | 0.4028 | 0.4031 | 13.31 | 0.3754 |
| tt_vswr_2.0_vswr_phase_45.0 | 0.4028 | 0.4035 | 27.37 | 0.3754 |
| tt_vswr_2.0_vswr_phase_90.0 | 0.4028 | 0.4039 | 41.02 | 0.3754 |
| tt, schematic | 0.4028 | 0.4033 | 21.95 | 0.3754 |
| tt, schematic, 30 mismatch samples | 0.38491 to 0.43207 | 0.38552 to 0.43259 | 21.352 to 22.995 | 0.35785 to 0.39360 |

## Windows

The ADC has 10 bits over a 1.0 V full scale (+-1 %) with INL within +-2 LSB. A code window holds every
code that a voltage inside the spread can give. The tone rise is a difference of two readings, so
its threshold carries the INL twice and one step of rounding.

| Quantity | Spread | Reset code |
|---|---|---|
| Vcs, low (dead below) | 0.3137 V | 315 |
| Vcs, high (overcurrent above) | 0.5157 V | 536 |
| tone rise, least (detuned below) | 6.43 mV | 1 |
| Ved with the tone off, most (a received signal above) | 0.4469 V | 465 |
| tone-off readings agree within | | 4 |

## Model parameters

The model bench runs at every corner and crossing on the extraction as well. Its fitted parameters
are written to model/cases.svh, which gives bist_tb its healthy parts.

Made by bist/windows.tcl (`make windows`) from these runs:

    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6 --out build/windows/corners
    signoff sim signoff/crestsense.toml tone_step --corner tt --at tone_peak=0.2104,0.2971 --samples 0 -j 6 --out build/windows/tone
    signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 6 --out build/windows/vswr
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 0 -j 6 --out build/windows/schematic
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 30 -j 6 --out build/windows/mismatch
    signoff sim signoff/crossings/crossings.toml model --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 6 --out build/windows/model
