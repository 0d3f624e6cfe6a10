# Pass windows

The controller's reset codes come from tone_step, the bench that measures what the controller
reads: Vcs with the tone off and on, Ved with the tone off, the tone rise of Ved and the amplified
rises of VED and VEDREF. This file and
rtl/bist_windows.svh are written by `make windows` (bist/windows.tcl).

## Runs

The corners and crossings run on the extraction of each drawn leaf. The tone level (+-1.5 dB) and
the board on the 2:1 VSWR circle (eight reflection phases, 45 deg apart) run at tt on the extraction.
Mismatch runs 30 fixed-seed samples at tt on the schematic, against the schematic's own nominal run,
because 30 extracted transients would take hours. Each shift seen at tt is added to the extremes of
the corners and crossings, and each ratio of the rise is applied to its smallest value.

| Run | Vcs off (V) | Vcs on (V) | Tone rise (mV) | Ved off (V) |
|---|---|---|---|---|
| fast_cold | 0.3786 | 0.3793 | 27.74 | 0.3571 |
| ff_lowsupply_hot | 0.3969 | 0.3974 | 22.24 | 0.3631 |
| ff_slowpass_hot | 0.4693 | 0.4700 | 30.44 | 0.4286 |
| fs_cold | 0.3905 | 0.3914 | 33.91 | 0.3697 |
| fs_hot | 0.4299 | 0.4305 | 28.50 | 0.3936 |
| sf_cold | 0.3738 | 0.3746 | 34.46 | 0.3650 |
| sf_hot | 0.4060 | 0.4066 | 28.38 | 0.3883 |
| slow_cold | 0.3818 | 0.3828 | 39.39 | 0.3713 |
| slow_hot | 0.4099 | 0.4106 | 28.98 | 0.3989 |
| ss_fastpass_cold | 0.3242 | 0.3249 | 25.97 | 0.3139 |
| ss_fastpass_hot | 0.3469 | 0.3474 | 20.87 | 0.3377 |
| tt | 0.3927 | 0.3935 | 33.25 | 0.3754 |
| tt_tone_peak_0.2104 | 0.3927 | 0.3933 | 24.70 | 0.3754 |
| tt_tone_peak_0.2971 | 0.3927 | 0.3938 | 44.37 | 0.3754 |
| tt_vswr_2.0_vswr_phase_0.0 | 0.3927 | 0.3932 | 21.16 | 0.3754 |
| tt_vswr_2.0_vswr_phase_135.0 | 0.3927 | 0.3942 | 58.48 | 0.3754 |
| tt_vswr_2.0_vswr_phase_180.0 | 0.3927 | 0.3941 | 52.11 | 0.3754 |
| tt_vswr_2.0_vswr_phase_225.0 | 0.3927 | 0.3936 | 36.31 | 0.3754 |
| tt_vswr_2.0_vswr_phase_270.0 | 0.3927 | 0.3932 | 21.05 | 0.3754 |
| tt_vswr_2.0_vswr_phase_315.0 | 0.3927 | 0.3930 | 14.85 | 0.3754 |
| tt_vswr_2.0_vswr_phase_45.0 | 0.3927 | 0.3935 | 36.38 | 0.3754 |
| tt_vswr_2.0_vswr_phase_90.0 | 0.3927 | 0.3940 | 51.87 | 0.3754 |
| tt, schematic | 0.3927 | 0.3933 | 26.30 | 0.3754 |
| tt, schematic, 31 mismatch samples | 0.37032 to 0.41360 | 0.37095 to 0.41419 | 25.631 to 27.047 | 0.35060 to 0.38851 |

## Windows

The ADC has 10 bits over a 1.0 V full scale (+-1 %) with INL within +-2 LSB. A code window holds every
code that a voltage inside the spread can give. The tone rise is a difference of two readings, so
its threshold carries the INL twice and one step of rounding.

| Quantity | Spread | Reset code |
|---|---|---|
| Vcs, low (dead below) | 0.3018 V | 303 |
| Vcs, high (overcurrent above) | 0.4941 V | 514 |
| tone rise, least (detuned below) | 6.75 mV | 1 |
| Ved with the tone off, most (a received signal above) | 0.4417 V | 460 |
| tone-off readings agree within | | 4 |

## Amplified rises

The difference stages put about eight times each detector's rise on a pedestal near 0.15 V. The rises
are spread as the tone rise is, and the highest level is the highest pedestal plus the largest rise,
which must stay below 0.99 V, the ADC's full scale less its 1 % error.

| Output | Least rise (codes) | Largest rise (codes) | Highest pedestal (V) | Highest level (V) |
|---|---|---|---|---|
| VED | 50.9 | 778.7 | 0.1714 | 0.9319 |
| VEDREF | 158.2 | 423.0 | 0.1714 | 0.5845 |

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
