# crestsense datasheet

crestsense is a 2.4 GHz low-noise amplifier hard IP for IHP SG13G2 with built-in self-test. An
inductively degenerated cascode in sg13_lv MOS at 1.2 V drives a mixer input, and two sensors report
its health as DC voltages for the chip's housekeeping ADC. Vcs follows the LNA supply current through
a high-side sensor, and Ved follows the output envelope. A small controller turns the radio's own
2.44 GHz tone on and off at the TONE pin, reads both voltages through the ADC and flags a dead, an
overcurrent or a detuned amplifier, with the antenna connected.

M1, M2 and the detector's input follower are the kit's RF transistors (rfnmos, rfmode=1). The gate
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
| VED | output | envelope-detector voltage, into the ADC's switched 2 pF |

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

Every figure below names its source. The extraction is signoff's extraction of the three drawn
leaves (capacitance only, coils lumped), the schematic is the same circuit from spice/, and the model
is the real-number model fitted at each corner from block runs on the extraction.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| Gain, pad to RFOUT at 2.44 GHz (dB) | 15 min | extraction | 17.66 | 18.39 | 17.45 | 17.29 |
| | | schematic | 16.61 | 17.18 | 16.14 | 16.49 |
| Noise figure at 2.44 GHz (dB) | 4.5 max | extraction | 1.10 | 0.87 | 1.49 | 0.86 |
| | | schematic | 2.06 | 1.64 | 2.62 | 1.67 |
| S11, 2.40 to 2.48 GHz, worst (dB) | -7 max | extraction | -12.4 | -13.0 | -12.5 | -12.3 |
| | | schematic | -13.8 | -14.4 | -14.4 | -13.0 |
| Vcs line error, 50 to 150 %, worst of 30 samples (% FS) | 2 max | extraction | 0.003 | 0.002 | 0.066 | 0.002 |
| | | schematic | 0.003 | 0.001 | 0.068 | 0.002 |
| Sensor loop phase margin, worst of 50/100/150 % (deg) | 60 min | extraction | 69.7 | 71.7 | 72.2 | 66.7 |
| | | schematic | 74.0 | 75.9 | 76.1 | 71.3 |
| Ved rise, -35 to -25 dBm (mV) | 10 min | extraction | 74.4 | 82.4 | 62.9 | 76.9 |
| | | schematic | 73.6 | 83.0 | 60.1 | 77.6 |
| Transient gain from power-up, -30 dBm (dB) | 15 min | extraction | 17.48 | 17.87 | 16.92 | 17.34 |
| | | schematic | 16.31 | 16.60 | 15.56 | 16.40 |
| Power with both sensors and references (mW) | 11 max at tt | extraction | 7.62 | | | |
| | | schematic | 7.61 | 6.42 | 6.82 | 8.41 |
| Model against transistors, worst gain error (dB) | 0.5 max | model | 0.16 | 0.19 | 0.11 | 0.15 |
| Model small-signal gain, RFIN to RFOUT (dB) | | model | 17.76 | 18.50 | 17.54 | 17.38 |
| Input 1 dB compression (dBm) | | extraction | -14.4 | -15.4 | -15.7 | -13.0 |
| IIP3, two-tone run of the model (dBm) | -12 min, stretch | model | -6.2 | -7.8 | -7.6 | -4.1 |

The extraction reads about 1 dB more gain and 0.9 dB less NF than the schematic. signoff simulates
an rfnmos cell finger by finger, and the RF model's fixed gate resistance per device then falls in
parallel (doc/notes/extraction-rf-fingers.md). We take the schematic as the cautious NF. The
specification marks the Ved rise as a schematic figure, and signoff judges it on the extraction too.

The model's gain error is judged from -40 dBm up to the transistors' input 1 dB point, on the nine
levels that the fit also used. The IIP3 comes from a memoryless compression law with a cubic
leading term, taken 20 dB below the 1 dB point. It leaves out the products that the bias network's
baseband and second-harmonic impedances add, so a two-tone run on the transistors may read lower.
Over the eight crossings the model meets the gain error at 0.33 dB at worst (ss_fastpass_cold), and
the IIP3 lies between -6.0 and -7.2 dBm.

At -25 dBm, RFOUT dips below M2's saturation edge by up to 49 mV at three crossings (ff hot at 1.14 V,
fs hot). At -30 dBm, the level of the self-test tone, the margin is 95 mV or more everywhere
(doc/crossings.md).

## Self-test

### Tone and ADC

The tone enters RFIN through Cinj, a 50 fF cmim (1.3 kohm at 2.44 GHz), so it is a current into the
pad node and its level hardly depends on the board. 250 mV on TONE gives about the same signal at
RFIN as -30 dBm from the board. The tone may be off by +-1.5 dB, and the board may present a 2:1
VSWR. During the test the tone leaves through the antenna at -27.7 dBm (tone_step, tt, schematic, into
the board's 50 ohm). With settle_cycles of 32 it is on for about 2 us an attempt, so 8 us at most
over four attempts.

The housekeeping ADC must be referred to the bandgap: 10 bits, 1.0 V full scale (+-1 %), INL within
+-2 LSB, codes round(V / 1.0 V * 1024). A supply-referred ADC is not supported, because the windows
would then move with VDD.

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
corners and the eight crossings on the extraction. The tone at +-1.5 dB and the board at 25 and
100 ohm (2:1 VSWR at reflection phases of 180 and 0 deg) were run at tt on the extraction, and 30
mismatch samples at tt on the schematic. Each shift seen at tt is added to the extremes of the
corners and crossings, and the ADC's tolerance is added as a guard band. `make windows` writes
rtl/bist_windows.svh, which holds the controller's reset codes, and doc/windows.md with every run.

| Quantity | Healthy spread | Reset code |
|---|---|---|
| Vcs, tone off or on | 0.267 to 0.532 V | vcs_lo 267, vcs_hi 553 |
| Ved rise, tone off to on | 16.9 mV or more | ved_rise_min 12 |
| Ved, tone off (quiet limit) | 0.452 V or less | 470 |
| Tone-off readings agree | | within 4 codes |

The windows are wide, mostly because mismatch moves the LNA current by 8 % (sigma 29 mV of Vcs) and
the board's VSWR moves the tone rise by up to 31 %. A part with 10 dB less gain therefore still
passes at slow_cold, where the rise is largest. bist_tb keeps that case as a listed miss.

### Fault coverage

The faults bench injects opens (100 Mohm in series) at every terminal and shorts (1 ohm) across every
terminal pair of the LNA's five transistors (M1 and M2 as two RF cells each, and Mb), its five cmim
capacitors and the two lumped coils, runs tone_step on each at tt on the schematic and applies the
windows with an ideal ADC. Two shorts on Mb join terminals on one net and are listed as untestable.
A run that fails, or puts a node beyond VDD + 0.5 V, counts as a miss, and none did.

Coverage is 60.9 % (42 of 69), against the stretch row's 90 %. The 27 misses fall in four groups:

- opens at one of the two parallel RF cells of M1 or M2, which the other cell carries (the tone rise
  stays at 21 mV or more): 8;
- opens at a bulk (5), at Mb's gate, at the bias and cascode bypass capacitors (4) and at the trim
  capacitor (2, rise 19.3 mV): 12, of which all but the trim opens leave the current and the tone
  response unchanged;
- 1 ohm across the ideal supply through M2's gate and bulk or the cascode bypass: 3;
- shorts that raise the rise (the source coil, M1's source to bulk, Cinj): 4. The controller has
  no upper window on the rise, and the healthy spread would put one near 140 mV, above all of these
  but the Cinj short (256 mV).

## Controller implementation

bist_ctrl goes through the kit's stock OpenROAD flow by `tclsh flow/bist_flow.tcl` (flow/config.mk,
flow/constraint.sdc): 1,157 cells on a 249 by 249 um die, timed after routing at the slow and fast
Liberty corners with a 5 % derate.

| Figure | Value |
|---|---|
| Setup slack, worst of slow and fast | 37.38 ns |
| Hold slack, worst of slow and fast | 0.075 ns |
| Violations after detailed routing | 0 |

bist_tb (bench/bist_tb.sv) runs the controller around the model in Icarus with a healthy part at
each corner's and crossing's fitted parameters, a dead, an overcurrent and a detuned part, a silent
ADC, steady, starting, stopping and toggling interferers at -20 and -35 dBm, a start while busy and a
reset in mid-test. It reports no failure and no unknown output after reset, with one listed miss
(slow_cold/detuned, above) and one case printed and not counted: a burst that covers only the
tone-on reading leaves both tone-off readings quiet, so a detuned part reads as a pass.

## Plots

Made by `make plots` (doc/plot.py) from the run folders of the `signoff run` named below, on the
extraction, at the four corners.

![Gain and noise figure against frequency](plots/gain_nf.png)

![Vcs against LNA current, 30 mismatch samples a corner](plots/vcs.png)

![Ved against input power](plots/ved.png)

## Runs

| Figures | Run |
|---|---|
| extraction, model, controller, faults, plots | `signoff run signoff/crestsense.toml` on the sources of this commit (SIGNOFF PASS; the fault-coverage stretch row is printed as missed) |
| schematic | `signoff sim signoff/crestsense.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --schematic` for lna_ac, isense_dc, isense_loop, ved_step, tone_step and top_tran |
| windows, crossings' model figures | `make windows` (doc/windows.md) |
| crossings | `make crossings` (doc/crossings.md) |
| drawn leaves alone | `signoff run signoff/crestsense_drawn.toml` (SIGNOFF PASS) |
