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
| fast_cold | 0.3786 | 0.3794 | 27.78 | 0.3571 |
| ff_lowsupply_hot | 0.3969 | 0.3975 | 23.36 | 0.3632 |
| ff_slowpass_hot | 0.4693 | 0.4701 | 30.68 | 0.4286 |
| fs_cold | 0.3905 | 0.3915 | 34.23 | 0.3697 |
| fs_hot | 0.4299 | 0.4309 | 30.02 | 0.3936 |
| sf_cold | 0.3737 | 0.3747 | 35.12 | 0.3650 |
| sf_hot | 0.4060 | 0.4067 | 29.12 | 0.3883 |
| slow_cold | 0.3817 | 0.3829 | 39.53 | 0.3713 |
| slow_hot | 0.4099 | 0.4107 | 29.80 | 0.3989 |
| ss_fastpass_cold | 0.3242 | 0.3249 | 26.53 | 0.3139 |
| ss_fastpass_hot | 0.3469 | 0.3474 | 21.84 | 0.3377 |
| tt | 0.3927 | 0.3936 | 34.22 | 0.3754 |
| tt_tone_peak_0.2104 | 0.3927 | 0.3934 | 25.36 | 0.3754 |
| tt_tone_peak_0.2971 | 0.3927 | 0.3939 | 45.84 | 0.3754 |
| tt_vswr_2.0_vswr_phase_0.0 | 0.3927 | 0.3933 | 21.44 | 0.3754 |
| tt_vswr_2.0_vswr_phase_135.0 | 0.3927 | 0.3944 | 59.53 | 0.3754 |
| tt_vswr_2.0_vswr_phase_180.0 | 0.3927 | 0.3942 | 53.47 | 0.3754 |
| tt_vswr_2.0_vswr_phase_225.0 | 0.3927 | 0.3937 | 37.56 | 0.3754 |
| tt_vswr_2.0_vswr_phase_270.0 | 0.3927 | 0.3933 | 21.87 | 0.3754 |
| tt_vswr_2.0_vswr_phase_315.0 | 0.3927 | 0.3931 | 15.60 | 0.3754 |
| tt_vswr_2.0_vswr_phase_45.0 | 0.3927 | 0.3937 | 36.70 | 0.3754 |
| tt_vswr_2.0_vswr_phase_90.0 | 0.3927 | 0.3942 | 52.79 | 0.3754 |
| tt, schematic | 0.3927 | 0.3934 | 26.78 | 0.3754 |
| tt, schematic, 31 mismatch samples | 0.37552 to 0.42107 | 0.37626 to 0.42172 | 26.102 to 28.011 | 0.35784 to 0.39359 |

## Windows

The ADC has 10 bits over a 1.0 V full scale (+-1 %) with INL within +-2 LSB. A code window holds every
code that a voltage inside the spread can give. The tone rise is a difference of two readings, so
its threshold carries the INL twice and one step of rounding.

| Quantity | Spread | Reset code |
|---|---|---|
| Vcs, low (dead below) | 0.3070 V | 308 |
| Vcs, high (overcurrent above) | 0.5021 V | 522 |
| tone rise, least (detuned below) | 7.19 mV | 2 |
| Ved with the tone off, most (a received signal above) | 0.4469 V | 465 |
| tone-off readings agree within | | 4 |

## Model parameters

The model bench runs at every corner and crossing on the extraction as well. Its fitted parameters
are written to model/cases.svh, which gives bist_tb its healthy parts.

Made by bist/windows.tcl (`make windows`) from these runs:

    signoff sim signoff/crossings/crossings.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4 --out build/windows/corners
    signoff sim signoff/crestsense.toml tone_step --corner tt --at tone_peak=0.2104,0.2971 --samples 0 -j 4 --out build/windows/tone
    signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 4 --out build/windows/vswr
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 0 -j 4 --out build/windows/schematic
    signoff sim signoff/crestsense.toml tone_step --corner tt --schematic --samples 30 -j 4 --out build/windows/mismatch
    signoff sim signoff/crossings/crossings.toml model --corner tt,slow_cold,slow_hot,fast_cold,ss_fastpass_hot,ss_fastpass_cold,ff_lowsupply_hot,ff_slowpass_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 -j 4 --out build/windows/model
