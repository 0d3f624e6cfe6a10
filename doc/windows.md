# Pass windows

The controller's reset codes come from tone_step, the bench that measures what the controller
reads: Vcs with the tone off and on, Ved with the tone off, and the tone rise of Ved. This file and
rtl/bist_windows.svh are written by `make windows` (bench/windows.tcl).

## Runs

The corners and crossings run on the extraction of each drawn leaf. The tone level (+-1.5 dB) and
the board's 2:1 VSWR (25 and 100 ohm, reflection phases 180 and 0 deg) run at tt on the extraction.
Mismatch runs 30 fixed-seed samples at tt on the schematic, against the schematic's own nominal run,
because 30 extracted transients would take hours. Each shift seen at tt is added to the extremes of
the corners and crossings, and each ratio of the rise is applied to its smallest value.

| Run | Vcs off (V) | Vcs on (V) | Tone rise (mV) | Ved off (V) |
|---|---|---|---|---|
| fast_cold | 0.3866 | 0.3880 | 49.99 | 0.3571 |
| ff_lowsupply_hot | 0.4065 | 0.4074 | 34.17 | 0.3632 |
| ff_slowpass_hot | 0.4828 | 0.4840 | 51.78 | 0.4287 |
| fs_cold | 0.4000 | 0.4017 | 62.16 | 0.3697 |
| fs_hot | 0.4411 | 0.4422 | 45.75 | 0.3937 |
| sf_cold | 0.3827 | 0.3846 | 63.74 | 0.3650 |
| sf_hot | 0.4167 | 0.4179 | 46.34 | 0.3883 |
| slow_cold | 0.3921 | 0.3944 | 75.07 | 0.3713 |
| slow_hot | 0.4219 | 0.4234 | 52.98 | 0.3989 |
| ss_fastpass_cold | 0.3316 | 0.3330 | 49.19 | 0.3139 |
| ss_fastpass_hot | 0.3555 | 0.3565 | 34.56 | 0.3377 |
| tt | 0.4028 | 0.4044 | 56.92 | 0.3754 |
| tt_tone_peak_0.2104 | 0.4028 | 0.4039 | 43.91 | 0.3754 |
| tt_tone_peak_0.2971 | 0.4028 | 0.4051 | 72.06 | 0.3754 |
| tt_board_ohm_100.0 | 0.4028 | 0.4038 | 39.12 | 0.3754 |
| tt_board_ohm_25.0 | 0.4028 | 0.4055 | 80.63 | 0.3754 |
| tt, schematic | 0.4027 | 0.4040 | 50.34 | 0.3754 |
| tt, schematic, 30 mismatch samples | 0.33790 to 0.44442 | 0.33935 to 0.44557 | 46.887 to 53.258 | 0.34263 to 0.39855 |

## Windows

The ADC has 10 bits over a 1.0 V full scale (+-1 %) with INL within +-2 LSB. A code window holds every
code that a voltage inside the spread can give. The tone rise is a difference of two readings, so
its threshold carries the INL twice and one step of rounding.

| Quantity | Spread | Reset code |
|---|---|---|
| Vcs, low (dead below) | 0.2667 V | 267 |
| Vcs, high (overcurrent above) | 0.5319 V | 553 |
| tone rise, least (detuned below) | 16.87 mV | 12 |
| Ved with the tone off, most (a received signal above) | 0.4518 V | 470 |
| tone-off readings agree within | | 4 |

## Model parameters

The model bench runs at every corner and crossing on the extraction as well. Its fitted parameters
are written to model/cases.svh, which gives bist_tb its healthy parts.

Made by bench/windows.tcl (`make windows`) from these runs:

    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0
    signoff sim signoff/crestsense.toml tone_step --corner tt --at tone_peak=0.2104,0.2971 --samples 0
    signoff sim signoff/crestsense.toml tone_step --corner tt --at board_ohm=25,100 --samples 0
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 0
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 30
    signoff sim signoff/crossings/crossings.toml model --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0
