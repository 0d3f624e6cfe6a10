# crestsense datasheet

crestsense is a 2.4 GHz low-noise amplifier hard IP for IHP SG13G2 with built-in self-test. An
inductively degenerated cascode in sg13_lv MOS at 1.2 V drives a mixer input, and two sensors report
its health as DC voltages for the chip's housekeeping ADC. Vcs follows the LNA supply current through
a high-side sensor, and Ved follows the output envelope. A small controller turns the radio's own
2.44 GHz tone on and off at the TONE pin, reads both voltages through the ADC and flags a dead or an
overcurrent amplifier, with the antenna connected. Its rise window cannot yet tell a detuned
amplifier from a healthy one over every corner, tone level and board (Windows, below).

A reference detector (refdet), a second copy of the detector, reads the tone's own envelope at TONE,
and each detector ends in a difference stage that puts about eight times its change since the tone
was off on a small pedestal. The ratio of the two amplified rises is the transfer from TONE to RFOUT,
with the tone's level and the detector's spread cancelled. The controller does not judge that ratio
yet, so the detuned check still rests on the raw rise window.

M1, M2 and both detectors' input followers are the kit's RF transistors (rfnmos, rfmode=1). The gate
coil Lg (7.8 nH, Q 20) is off-chip. The source and load coils (1.1 nH and 5 nH, Q 10) are lumped and
not drawn. The drawn part is three leaf cells, lna, isense and envdet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad; Lg lands here |
| TONE | input | the radio's 2.44 GHz test tone, 250 mV peak from 50 ohm when on, held at VSS through 50 ohm when off |
| RFOUT | output | LNA output, drives the mixer input (100 fF in parallel with 1 kohm, behind a DC block) |
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V), ground |
| IREF | input | LNA bias reference, 600 uA sunk (the LNA mirror is 1:10 after the DC drop of Ls) |
| IBIAS | input | sensor bias reference, 10 uA sunk |
| VCS | output | current-sensor voltage, about 66 mV/mA, into the ADC's switched 2 pF |
| VED | output | RFOUT detector's difference stage: the pedestal plus about 7.7 times the change of VEDRAW since ED_SAMPLE fell, into the ADC's switched 2 pF |
| VEDREF | output | the reference detector's difference stage, the same for the tone's own envelope, into the ADC's switched 2 pF |
| VEDRAW | output | RFOUT detector's raw output (the specification's Ved), into the ADC's switched 2 pF; read only while ED_SAMPLE is high |
| ED_SAMPLE | input | digital, 1.2 V CMOS, from the controller: high while the tone is off and when no test runs, low before the tone comes on |

## Operating conditions

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 C |
| slow_cold | ss | worst case | 1.14 V | -40 C |
| slow_hot | ss | worst case | 1.14 V | 125 C |
| fast_cold | ff | best case | 1.26 V | -40 C |

Eight crossings are run outside CI as well (doc/crossings.md): ss against fast passives at both
temperatures, ff hot at 1.14 V against fast and slow passives, and fs and sf at both temperature ends.

## Performance

Every figure below names its source. The rejoined extraction is Magic's extraction of the three
drawn leaves (capacitance only, coils lumped) with each RF cell of lna and envdet joined back into
the device that the schematic names; it is the netlist that signoff signs off on. The finger-split
extraction is signoff's own, which simulates every rfnmos finger as a device and so counts the RF
model's gate resistance once a finger. The schematic is the same circuit from spice/, and the model
is the real-number model fitted at each corner from block runs on the rejoined extraction.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| Gain, pad to RFOUT at 2.44 GHz (dB) | 15 min | rejoined extraction | 17.05 | 16.65 | 16.51 | 16.64 |
| | | finger-split extraction | 18.03 | 17.60 | 17.63 | 17.43 |
| | | schematic | 16.79 | 16.37 | 16.24 | 16.44 |
| Noise figure at 2.44 GHz (dB) | 4.5 max | rejoined extraction | 1.74 | 1.38 | 2.23 | 1.40 |
| | | finger-split extraction | 1.12 | 0.89 | 1.49 | 0.89 |
| | | schematic | 2.07 | 1.66 | 2.61 | 1.69 |
| S11, 2.40 to 2.48 GHz, worst (dB) | -7 max | rejoined extraction | -12.5 | -12.9 | -13.4 | -11.6 |
| | | finger-split extraction | -17.8 | -18.4 | -17.9 | -17.4 |
| | | schematic | -22.8 | -22.7 | -24.7 | -20.3 |
| Vcs line error, 50 to 150 %, worst of 30 samples (% FS) | 2 max | rejoined extraction | 0.003 | 0.001 | 0.079 | 0.002 |
| | | schematic | 0.003 | 0.001 | 0.084 | 0.002 |
| Sensor loop phase margin, worst of 50/100/150 % (deg) | 60 min | rejoined extraction | 69.9 | 71.8 | 72.6 | 66.9 |
| | | schematic | 73.2 | 75.4 | 75.2 | 70.8 |
| Ved rise, -35 to -25 dBm (mV) | 10 min | rejoined extraction | 90.9 | 88.3 | 72.0 | 92.4 |
| | | schematic | 82.9 | 81.4 | 66.2 | 83.5 |
| M2's downswing margin at -25 dBm (V) | 0 min, own row | rejoined extraction | 0.064 | 0.143 | 0.097 | 0.047 |
| | | schematic | 0.128 | 0.203 | 0.154 | 0.108 |
| Gain lost from -35 to -25 dBm (dB) | | rejoined extraction | 0.046 | 0.049 | 0.062 | 0.035 |
| | | schematic | 0.031 | 0.032 | 0.041 | 0.025 |
| Transient gain from power-up, -30 dBm, at 600 ns (dB) | 15 min | rejoined extraction | 17.02 | 16.60 | 16.45 | 16.63 |
| | | schematic | 16.76 | 16.32 | 16.18 | 16.43 |
| Power with both sensors and references (mW) | 11 max at tt | rejoined extraction | 8.35 | 7.23 | 7.59 | 9.18 |
| | | schematic | 8.35 | 7.22 | 7.59 | 9.17 |
| Transient gain less the same deck's AC gain, worst of ved_step, tone_step, top_tran and the model's runs (dB) | +-0.1, own rows | rejoined extraction | -0.035 | -0.054 | -0.065 | -0.012 |
| | | schematic (ved_step, tone_step, top_tran) | -0.035 | -0.052 | -0.060 | -0.015 |
| Model against transistors, worst gain error on the levels not fitted (dB) | 0.5 max | model | 0.050 | 0.049 | 0.045 | 0.071 |
| Model tone rise and Vcs against tone_step, the worse (%) | 5 max, own row | model | -1.81 | 1.47 | 1.99 | -2.31 |
| Model small-signal gain, RFIN to RFOUT (dB) | | model | 17.01 | 16.59 | 16.45 | 16.56 |
| Input 1 dB compression (dBm) | | rejoined extraction | -16.1 | -15.8 | -16.5 | -15.0 |
| IIP3, two-tone at -25 dBm per tone (dBm) | | rejoined extraction | -10.2 | -7.7 | -9.2 | -10.3 |
| IIP3, two-tone run of the model (dBm) | -12 min, stretch | model | -10.2 | -7.7 | -9.2 | -10.3 |

Rows marked "own row" are the project's own, in signoff/crestsense.toml after the locked rows; the
specification names no limit for them. Every deck that carries the Q-10 tanks runs Gear at a 5 ps
step and checks its transient gain against a one-point AC analysis of the same circuit, which reads
lna_ac's gain at the same corner; at 20 ps the tanks were damped by about 0.7 dB
(doc/notes/bench-transient-step.md). The power-up run reads its gain and power at 600 ns, after M1's
gate has settled through Rb and Cblk (doc/notes/bench-powerup-settling.md).

The finger-split extraction reads about 1 dB more gain, 0.5 to 0.7 dB less NF and about 5 dB better S11
than the rejoined one. The schematic carries no wiring capacitance, so its match sits elsewhere, and
it reads 0.2 to 0.3 dB less gain and about 0.3 dB more NF than the rejoined extraction. We take the
rejoined extraction as the figure the product is held to, and its metal resistance, which a
capacitance-only extraction leaves out, makes even that slightly kind. The specification marks the
Ved rise as a schematic figure, and signoff judges it on the extraction too.

The gain holds within 1 dB over every corner and crossing (16.13 to 17.11 dB, doc/crossings.md).
The tank's shunt is 350 ohm of rsil in series with 165 ohm of rppd, and the rsil's positive
temperature slope raises the tank resistance from cold to hot by about as much as gm falls
(doc/notes/lna-gain-spread.md). The LNA current's mismatch sigma is 2.2 % on the rejoined extraction
and 2.9 % on the schematic (30 samples of isense_dc at tt), from Mb's six interdigitated fingers.

The two-tone runs on the transistors at 2.43 and 2.45 GHz and -25 dBm per tone, inside the model
bench at each corner, since signoff runs no bench that no row uses. The model's amplitude law is
fitted on the levels up to the 1 dB point with its limit held below RFOUT's DC level, and an AM-PM
term fitted so that the model's own two-tone gives the transistors' intercept, so both IIP3 rows
read the same. The fit takes alternate level runs up to the 1 dB point, always with the highest of
them, and the gain error is judged on the levels between. Over the eight crossings the model meets
the gain error at 0.105 dB at worst (ff_lowsupply_hot), and the IIP3 lies between -11.9 and
-7.6 dBm (model runs of `make windows`).

M2's gate sits on VDDL, so the sense resistor's drop does not come off RFOUT's downswing. At -25 dBm
the four corners keep M2 47 mV or more inside saturation (fast_cold), and two crossings with fast
NMOS hot at 1.14 V dip below the edge, by 19.5 mV (ff_lowsupply_hot) and 2.8 mV (ff_slowpass_hot).
The gain lost from -35 to -25 dBm is 0.09 dB or less at every corner and crossing. At the self-test
tone's worst case M2 keeps 50 mV or more at every corner and crossing (doc/crossings.md).

## Self-test

### Tone and ADC

The tone enters RFIN through Cinj, a 30 fF cmim (2.2 kohm at 2.44 GHz), so it is a current into the
pad node. Its level follows the impedance at RFIN, which the board sets through Lg. With a 50 ohm
board, 250 mV on TONE gives about 0.175 V peak at RFOUT at tt, the level of -32 dBm from the board,
and a tone rise of 21.8 to 39.5 mV over the corners and crossings. Around the 2:1 VSWR circle the
rise at tt spans 15.6 mV (69.5 - j36.8 ohm) to 59.5 mV (28.1 + j14.9 ohm). Cinj is sized for the tone's worst
case, 1.5 dB up at the worst phase of the circle, which must keep M2 saturated and the detector's
follower inside its slew at every corner and crossing (table below and doc/crossings.md). During
the test the tone leaves through the antenna at -30.6 dBm (tone_step, tt, rejoined extraction, into
the board's 50 ohm). With settle_cycles of 32 it is on for about 2 us an attempt, so 8 us at most over four
attempts.

| Tone figure (tone_step in the model bench, rejoined extraction) | tt | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|
| Tone rise, 50 ohm board (mV) | 34.2 | 39.5 | 29.8 | 27.8 | 21.8 (ss_fastpass_hot) |
| M2 margin at the tone's worst case, 135 deg (V) | 0.152 | 0.199 | 0.149 | 0.160 | 0.050 (ff_slowpass_hot) |
| Follower's least current at the worst case, 135 deg (% of idle) | 25.2 | 16.6 | 19.8 | 33.7 | 23.1 (sf_cold) |
| Transient gain at a tenth of the tone less the AC gain (dB) | -0.021 | -0.038 | -0.044 | -0.002 | -0.046 (ff_slowpass_hot) |
| The model's tone rise and Vcs against tone_step, worse of the two (%) | -1.81 | 1.47 | 1.99 | -2.31 | -3.39 (ff_lowsupply_hot) |

The worst case is run at eight phases of the circle at every corner and crossing by `make
crossings`, and 135 deg (28.1 + j14.9 ohm) is the worst for both margins everywhere, so the model
bench in CI runs that phase alone. The worst crossings come from doc/crossings.md and, for the
model's rise, from the model runs of `make windows`.

The housekeeping ADC must be referred to the bandgap: 10 bits, 1.0 V full scale (+-1 %), INL within
+-2 LSB, codes round(V / 1.0 V * 1024). A supply-referred ADC is not supported, because the windows
would then move with VDD. It samples onto 2 pF, which starts each track phase at the voltage of the
channel read last, or at VSS after its reset, and tracks for 200 ns. VCS (5.4 kohm of Rout behind
the copy PMOS) and VED (the detector's 6.5 kohm and 1 pF low-pass) settle into it within 1 LSB:

| Settling error at 200 ns, worse of the two starts (tone_step in the model bench, rejoined extraction) | tt | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|
| VCS (mV) | 0.005 | 0.003 | 0.023 | 0.000 | 0.081 (ff_slowpass_hot) |
| VED (mV) | 0.042 | 0.090 | 0.139 | 0.011 | 0.150 (ff_slowpass_hot) |

### Reference detector and difference stages

refdet is a second copy of the detector leaf. Its input REFIN takes the tone from TONE through Cc
(0.25 pF) and Cdivide (91 fF to VSS), which put about 70 % of the tone on REFIN, near RFOUT's level
during the tone, so both detectors work at the same point of their law. Rref (10 kohm, rppd) holds
REFIN at VDDL, within Ld's drop of RFOUT's DC level. The ratio of the two rises then cancels the
tone's level and the detectors' spread, and leaves the transfer from TONE to RFOUT, that is the
injection through Cinj times the LNA's gain. It cannot see the board, which sets the tone's level at
RFIN.

Each detector ends in a difference stage. While ED_SAMPLE is high, the stage holds the input side of
its 1 pF sampling capacitor at its pedestal reference and follows it, so the capacitor stores the
tone-off level. Once ED_SAMPLE falls, VED (or VEDREF) is the pedestal, about 0.15 V, plus about
7.8 times the change of the raw level since then. The stage is a two-stage amplifier with a gain of
eight set by two cmim, a bias diode of its own and its own supply pin (VDDAMP, tied to VDD in the
top), and drives its pin through 2.2 kohm so that the ADC's 2 pF stays out of its loop.

The controller must drive ED_SAMPLE as follows:

- high whenever no test runs, and through the tone-off readings, so that no node floats;
- VEDRAW, the raw tone-off level for the loud check, is read only while ED_SAMPLE is high, because
  its conversion kicks the sampling capacitor, and at least 400 ns before ED_SAMPLE falls. After a
  conversion from VSS it recovers with a time constant of about 45 ns at slow_hot: 1.3 mV short at
  the end of the 200 ns track phase, 0.2 mV at 300 ns and 0.03 mV at 400 ns. VED would carry eight
  times what is left when ED_SAMPLE falls;
- low before the tone comes on. tone_step drops it 38 ns ahead, by which time the pedestal has
  settled from the switches' charge injection (about -2 mV);
- VED and VEDREF are read 150 ns or more after the tone comes on, as tone_step reads them.

A missing tone at TONE, or a broken refdet, leaves both rises near zero. A missing Cinj, or an open
in RFOUT's detector, leaves the reference rise normal and RFOUT's rise missing, so the ratio falls
and the part reads as a fault of the LNA, a safe fail that blames the amplifier. The controller
does not yet judge the ratio, so neither case has its own flag today.

| Figure (tone_step, rejoined extraction, clean-clone CI of 9302b98) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Raw rise, RFOUT detector / refdet (mV) | 33.25 / 33.96 | 39.39 / 37.73 | 28.98 / 29.81 | 27.74 / 34.89 |
| Amplified rise, VED / VEDREF (codes) | 267.7 / 273.5 | 320.3 / 306.7 | 229.4 / 236.1 | 223.7 / 281.8 |
| Ratio of the amplified rises | 0.979 | 1.044 | 0.972 | 0.794 |
| Gain the ADC's +-1.5 LSB costs on the ratio (dB, 0.5 max) | 0.096 | 0.083 | 0.112 | 0.105 |
| Pedestal (V) | 0.152 | 0.160 | 0.165 | 0.141 |
| Offset / charge injection (mV) | 1.14 / -1.98 | 1.10 / -1.59 | 1.55 / -1.36 | 0.94 / -2.62 |
| Stage gain | 7.86 | 7.94 | 7.73 | 7.88 |
| VED and VEDREF settling at 200 ns (mV, 0.977 max) | 0.026 | 0.008 | 0.011 | 0.054 |
| VEDRAW settling at 200 ns (mV) | 0.54 | 0.98 | 1.29 | 0.20 |
| Highest VED or VEDREF at the tone's worst case (V, 0.99 max, model bench) | 0.746 | 0.830 | 0.667 | 0.661 |
| Stage power, drawn leaf alone (mW, 0.15 max) | 0.126 | 0.116 | 0.116 | 0.139 |

VEDRAW misses 1 LSB at 200 ns at slow_hot (1.29 mV), a shortfall of the raw channel only, which the
loud check's window carries. Power at tt is 9.01 mW with everything in place (top_tran).

### Controller

bist_ctrl (rtl/bist_ctrl.sv) runs on the 20 MHz housekeeping clock. One attempt reads Vcs and Ved
with the tone off, Ved with the tone on, then Ved and Vcs with the tone off again. It waits
settle_cycles after every tone or channel change and throws away the first conversion after each
channel change, since the ADC's sampling capacitor still holds the other channel. An attempt counts
only when the two tone-off readings of each channel agree within 4 codes and the tone-off Ved is below
the quiet limit. Otherwise it is retried, and after `retries` more attempts the result is
inconclusive, never detuned. An ADC that does not answer within 200 cycles ends the test with
adc_error.

| Port | Width | Function |
|---|---|---|
| clk, rst_n | 1 | clock, asynchronous active-low reset |
| start | 1 | runs one test; ignored while busy |
| adc_code, adc_valid | 10, 1 | conversion result and its strobe |
| adc_start, adc_sel | 1, 1 | conversion request; 0 selects VCS, 1 selects VED |
| tone_en | 1 | turns the radio's test tone on |
| window_load, vcs_lo, vcs_hi, ved_rise_min | 1, 10 each | loads the window registers; ignored while busy |
| settle_cycles | 8 | wait after a tone or channel change (32 in the testbench) |
| retries | 3 | unusable attempts tolerated before inconclusive |
| busy, done, pass, dead, overcurrent, detuned, inconclusive, adc_error | 1 each | status; done is a one-cycle pulse |

The verdict uses the means of the two tone-off readings. Vcs below vcs_lo is dead, above vcs_hi is
overcurrent, and a Ved rise (tone on less the tone-off mean) below ved_rise_min is detuned. A dead
part reports dead alone, since it has no gain either.

### Windows

The windows come from tone_step, the bench that measures what the controller reads, over the four
corners and the eight crossings on the rejoined extraction. The tone at +-1.5 dB and the board at
eight phases of the 2:1 VSWR circle were run at tt on the extraction, and 30 mismatch samples at tt
on the schematic. Each shift seen at tt is added to the extremes of the corners and crossings, each
ratio of the rise is applied to its smallest value, and the ADC's tolerance is added as a guard
band. `make windows` writes rtl/bist_windows.svh, which holds the controller's reset codes, and
doc/windows.md with every run.

| Quantity | Healthy spread | Reset code |
|---|---|---|
| Vcs, tone off or on | 0.302 to 0.494 V | vcs_lo 303, vcs_hi 514 |
| Ved rise (VEDRAW), tone off to on | 6.75 mV or more | ved_rise_min 1 |
| Ved (VEDRAW), tone off (quiet limit) | 0.442 V or less | 460 |
| Tone-off readings agree | | within 4 codes |

Mb's six fingers keep the LNA current's mismatch to 2.9 % sigma on the schematic, which sets most of
the Vcs window. The rise window cannot tell a detuned part. The tone is cut to 30 fF of Cinj for its
worst case, the board's eight phases move the rise from 46 % to 174 % of its 50 ohm value, and the
tone level takes about a quarter off. Stacked on the least crossing (ss_fastpass_hot, 20.9 mV), the
healthy rise falls to 6.75 mV, and the guard band (INL twice and one step of rounding) leaves one
code. A part with 10 dB less gain therefore passes at every corner and crossing, and bist_tb keeps
those cases as listed misses. The measurement that can tell a detuned part is now in the circuit:
refdet and the difference stages give a least healthy amplified rise of 51 codes and a ratio of the
two rises that the tone's level hardly moves (doc/windows.md). Judging that ratio is the
controller's next work.

### Fault coverage

The faults bench injects opens (100 Mohm in series) at every terminal and shorts (1 ohm) across every
terminal pair of the LNA's five transistors (M1 and M2 as two RF cells each, and Mb), its five cmim
capacitors and the two lumped coils, runs tone_step on each at tt on the schematic and applies the
windows with an ideal ADC. Two shorts on Mb join terminals on one net and are listed as untestable.
A run that fails, or puts a node beyond VDD + 0.5 V, counts as a miss.

Coverage is 62.3 % (43 of 69), against the stretch row's 90 %. With the rise threshold at two codes,
the windows catch a fault only through Vcs or a rise that all but vanishes. Since M2's gate moved to
VDDL, its bypass short and its gate-to-bulk shorts draw overcurrent and are caught. The 26 misses:

- opens at one of the two parallel RF cells of M1 or M2, which the other cell carries (rise 9.9 mV
  or more): 12;
- opens at Mb's gate and bulk, at the bias and cascode bypass capacitors and at the trim capacitor
  (rise 9.5 mV): 8;
- M2's drain-source shorts (Vcs 0.495 V, rise 2.6 mV): 2;
- shorts that raise the rise (the source coil, M1's source to bulk): 3, up to 64.6 mV, which no
  upper window meets;
- the Cinj short, which puts the whole tone on RFIN (rise 305 mV) and meets no upper window: 1.

## Controller implementation

bist_ctrl goes through the kit's stock OpenROAD flow by `tclsh flow/bist_flow.tcl` (flow/config.mk,
flow/constraint.sdc): 1,165 cells on a 249 by 249 um die, timed after routing at the slow and fast
Liberty corners with a 5 % derate.

| Figure | Value |
|---|---|
| Setup slack, worst of slow and fast | 37.17 ns |
| Hold slack, worst of slow and fast | 0.074 ns |
| Violations after detailed routing | 0 |

bist_tb (rtl/bist_tb.sv) runs the controller around the model in Icarus with a healthy part at
each corner's and crossing's fitted parameters, a dead, an overcurrent and a detuned part (10 dB less
gain), a broken detector (a Ved that does not follow the output) at every corner and crossing, which
must read detuned and does, a silent ADC, steady, starting, stopping and toggling interferers at -20 and -35 dBm, a start
while busy and a reset in mid-test. It reports no failure and no unknown output after reset. The
detuned part of every corner and crossing, and the detuned part after a strong interferer stops,
are listed misses printed on every run, since the rise window of one code cannot see 10 dB of lost
gain (Windows, above). One case is printed and not counted: a burst that covers only the tone-on
reading leaves both tone-off readings quiet, so a detuned part reads as a pass.

## Plots

Made by `make plots` (doc/plot.py) from the run folders of the `signoff run` named below, on the
rejoined extraction, at the four corners.

![Gain and noise figure against frequency](plots/gain_nf.png)

![Vcs against LNA current, 30 mismatch samples a corner](plots/vcs.png)

![Ved against input power](plots/ved.png)

## Runs

| Figures | Run |
|---|---|
| rejoined extraction, model, two-tone, tone margins and settling, controller, faults, plots | `signoff run signoff/crestsense.toml` in .ci/run on a clean clone of this work (SIGNOFF PASS; the fault-coverage stretch row is printed as missed) |
| finger-split extraction | `signoff sim signoff/crestsense.toml lna_ac --corner tt,slow_cold,slow_hot,fast_cold -D rf_netlists=build/extracted` |
| LNA current's mismatch | `signoff sim signoff/crestsense.toml isense_dc --corner tt --samples 30`, with and without `--schematic`, the current through Ls at IREF 600 uA |
| schematic | `signoff sim signoff/crestsense.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --schematic` for lna_ac, isense_dc (30 samples), isense_loop, ved_step, tone_step and top_tran |
| windows, crossings' model figures | `make windows` (doc/windows.md) |
| crossings | `make crossings` (doc/crossings.md) |
| drawn leaves alone | `signoff run signoff/crestsense_drawn.toml` (SIGNOFF PASS) |
