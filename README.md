# crestsense

crestsense is a 2.4 GHz low-noise amplifier hard IP for IHP SG13G2 with built-in self-test. It is an
inductively degenerated cascode LNA in sg13_lv MOS at 1.2 V that drives a mixer input, and it carries
two sensors that let a radio chip check its receive path at power-up and in the field without an RF
tester. Vcs comes from a high-side current sensor on the LNA supply, and Ved comes from an envelope
detector on the output. Both are low-frequency voltages for the chip's housekeeping ADC. Vcs flags a
dead or overcurrent amplifier, and the tone rise of Ved flags a detuned one. The self-test tone comes from the radio itself through the TONE
pin, so the check works with the antenna connected. A reference detector (refdet) reads the tone's
own envelope at TONE, and each detector ends in a difference stage that puts about eight times its
change since the tone was off on a 0.15 V pedestal. The ratio of the two amplified rises is the
transfer from TONE to RFOUT, with the tone's level and the detector's spread cancelled. The
controller (bist_ctrl) judges it against population windows on a tester and against the part's own
reading, stored in the application, in the field.

```
 board                          | crestsense
 50 ohm -- Lg (off-chip, Q 20) -- RFIN --Cblk--+-- M1 --- M2 --+-- RFOUT --> mixer (100 fF || 1 kohm)
                                pad  |         |   |      |    |      \--> envdet --+--> VEDRAW
                        TONE --Cinj--+  Rb -- Mb  Ls (Q 10)  Ld (Q 10)    ED_SAMPLE --> +--> difference stage --> VED
                          |                    |   to VSS      to VDDL
                          |                  IREF
                          +--Cc--+-- REFIN (Rref from VDDL, Cdivide to VSS) --> refdet (envdet) --> VEDREF
 VDD --+-- Rs (rppd, 10 ohm) -- VDDL --+-- Cdec (cmim, 59 pF) -- VSS
       |                               +-- RC -- amp(+)
       +-- R1 -- A -- RC -- amp(-)        amp out -- gate of Mp
                 A -- Mp -- VCS -- Rout -- VSS            Vcs = I_LNA * Rs * Rout / R1
```
M2's gate sits on VDDL, bypassed by a 4 pF cmim, so the sense resistor's drop does not come off
RFOUT's downswing. M1, M2 and the detector's input follower are the kit's RF transistors. They run the RF model
(rfmode=1) in every simulation and are drawn as the rfnmos cell, with 3 um fingers. Every bias comes
from the reference currents IREF (the LNA) or IBIAS (both sensors), so no block is self-biased and no
block needs a start-up circuit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad; the off-chip gate coil Lg (7.8 nH) lands here |
| TONE | input | the radio's 2.44 GHz test tone, 250 mV peak from 50 ohm when on, held at VSS through 50 ohm when off |
| RFOUT | output | LNA output node, drives the mixer input |
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V), ground |
| IREF | input | LNA bias reference, 600 uA sunk |
| IBIAS | input | sensor bias reference, 10 uA sunk |
| VCS | output | current-sensor voltage, 0.2 to 0.6 V over 50 to 150 % of the 6 mA LNA current at tt, into the ADC's 2 pF |
| VED | output | RFOUT detector's difference stage: its pedestal (about 0.15 V) plus about 7.7 times the change of VEDRAW since ED_SAMPLE fell, into the ADC's 2 pF |
| VEDREF | output | the reference detector's difference stage, the same law for the tone's own envelope, into the ADC's 2 pF |
| VEDRAW | output | RFOUT detector's raw output (the specification's Ved), read only while ED_SAMPLE is high, into the ADC's 2 pF |
| ED_SAMPLE | input | digital, 1.2 V CMOS: high while the difference stages sample the tone-off level, low before the tone comes on; high when no self-test runs |

## Test tone and ADC

The tone enters RFIN through Cinj, a 30 fF cmim whose 2.2 kohm at 2.44 GHz makes it a current into
the pad node. Its level still depends on the board, because the board and Lg set the impedance at
RFIN: across the 2:1 VSWR circle the tone at RFOUT moves by about 6 dB. Cinj is sized for the tone's
worst case (+1.5 dB of level and the worst phase of the circle), which must leave M2 saturated and
the detector's follower inside its slew at every corner and crossing. With a 50 ohm board the tone
puts about 0.175 V peak on RFOUT at tt, the level of -32 dBm from the board (tone_step, rejoined extraction). With the
tone off, Cinj and the driver's 50 ohm are part of the pad load, and every LNA bench carries them.

Vcs and Ved are read by the chip's housekeeping ADC: 10 bits, referred to the bandgap with a 1.0 V
full scale (+-1 %), INL within +-2 LSB, codes round(V / 1.0 V * 1024). A supply-referred ADC is not
supported. The ADC samples onto 2 pF, which starts each track phase at the voltage of the channel
sampled last, or at VSS after its reset, and tracks for 200 ns. Every bench switches that capacitor
(bench/adc.sp) rather than hanging a fixed 2 pF on the outputs, and tone_step prints each output's
error at the end of a track phase from VSS and from another channel. VCS and VEDRAW are tracked with
the tone off (settle_vcs_mv, settle_vedraw_mv). VED and VEDREF are tracked with the tone on, once with
the capacitor switched and once with it held on the output from the operating point, and the
difference between the two runs is the settling error (settle_ved_mv, settle_vedref_mv), so the
detector's own settling drops out (doc/notes/bench-detector-creep.md). All four settle within 1 LSB,
and VED's and VEDREF's are rows of their own.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna | spice/lna.sp | M1 and the cascode M2 as two RF cells of 40 fingers each (6 mA), M2's gate (VCASC) on VDDL with a cmim bypass, mirror Mb (six interdigitated fingers, 1:12) and Rb from IREF, Cblk at the pad, Cinj from TONE, the reference detector's input (Cc and Cdivide from TONE, Rref from VDDL), a shunt of rsil and rppd whose temperature slope holds the gain flat, and a cmim trim on RFOUT, both returned to VDDL |
| isense | spice/isense.sp | Rs (nine rppd segments), Cdec, two-stage Miller amplifier with a folded NMOS input pair, RC low-passes on both inputs, copy PMOS Mp, R1 and Rout (5.4 kohm, low enough to settle into the ADC) from one rppd unit |
| envdet | spice/envdet.sp | RF source follower (9.7 fF on RFOUT as drawn) with a 280 uA sink for slew, coupled NMOS rectifier, 20 ns RC low-pass to VEDRAW, and the difference stage: a switched-capacitor amplifier of gain 8 with its own bias diode and supply pin (VDDAMP) |
| coil | spice/coil.sp | lumped L in series with R = 2 pi f L / Q, so its Q holds at f (2.44 GHz unless set) |
| crestsense | spice/crestsense.sp | lna, isense and two envdet (the RFOUT detector and refdet) with Ls = 1.1 nH and Ld = 5 nH; the wiring of each block comes from its extraction |

The top is written as `crestsense_core`, which keeps the amplifier output (AOUT) and Mp's gate (PG)
apart, and `crestsense`, which ties them. Only the loop-gain bench uses the core.

## Layout

`make layout` runs one KLayout script a leaf (layout/lna.py, layout/isense.py, layout/envdet.py, with
the shared routines in layout/common.py). Each places the kit's SG13_dev cells and wires them into a
leaf cell with its ports labelled on metal, and writes build/layout/CELL.gds. The coils stay lumped
and the top is not drawn.

| Leaf | Area | Matching and placement |
|---|---|---|
| lna | 21,476 um2 | M1 and M2 as four rfnmos cells, each in the ptap ring the cell draws, no shared diffusion; M1's source plates run straight to the SOURCE port; Mb's six fingers side by side under one poly strap; the shunt's rsil runs from the RFOUT bar over Cvdd; tank parts return to VDDL; Cc and Cdivide at the left edge above TONE, Rref along Cblk to VDDL |
| isense | 57,978 um2 | input pair in common centroid (gates A L L A A L L A), R1 and Rout from one 25-unit rppd array with a shorted dummy at each end, PMOS sources interleaved, the NMOS load mirror (one long gate each) side by side, Rs's nine segments side by side |
| envdet | 12,167 um2 | follower as an rfnmos cell, IBIAS mirrors with equal 2 um fingers in one orientation; the difference stage in a band above, its PMOS sources in one row of the bias diode's unit, the input pair in common centroid (ABBA), X and Y one via each from their capacitor plates; RBIAS's twelve segments below the mirror row under CBIAS, whose VSS plate screens the chain from BIASF |

![lna](doc/plots/lna.png)
![isense](doc/plots/isense.png)
![envdet](doc/plots/envdet.png)

signoff/crestsense_drawn.toml checks the three leaves alone: DRC, LVS and extraction, and one
short bench on each extracted leaf (lna_cell, isense_cell, envdet_cell). signoff/crestsense.toml
lists the same layouts, so every row of the whole circuit runs on the extracted leaves.

## RF cells after extraction

signoff simulates an extracted rfnmos cell finger by finger, each finger a device of w = 3 um and
ng = 1. The kit's RF model adds a fixed gate resistance (rgo, 40 ohm with rfmode=1) once a device
and changes its charge length below three fingers, so M1's two 40-finger cells, 20.5 ohm of gate
resistance as drawn, would be simulated as 1.0 ohm. That netlist reads about 1 dB more gain and
0.6 to 0.9 dB less NF than the circuit has. The kit's RF cell has one gate ring and is modelled as
one device of ng fingers.

`make rejoin` therefore builds the netlist that both configurations name for lna and envdet with
the cells' `extracted` key. It takes Magic's extraction (`signoff extract layout/extract.toml`, a
configuration that names no netlist of its own) and joins each RF cell's fingers back into the
device that the schematic names, with the schematic's w and ng, rfmode=1 and the fingers' diffusion
areas summed (layout/rejoin.tcl, tests/rejoin.test). Every wiring capacitor stays. An RF finger that
no schematic device owns stops the build. The plain fingers of each other schematic device are joined
as one finger repeated by m, with their mean diffusion areas, which simulates exactly what the
separate fingers do at a third of the cost. They are not joined with ng, because the model then takes
shared diffusions and reads about 30 % less drain capacitance: the detector's rise at -25 dBm came
out 12 % high that way (envdet_cell at tt, 101.3 against 90.6 mV). The kit scales the threshold
mismatch by m times the area, so a joined device keeps the spread of its fingers. signoff checks that the result is the schematic's circuit and
holds Magic's capacitance, and every row, the crossings, the model and the windows run on it. The
one envdet netlist serves both detectors, so the RF follower is rejoined in each. isense has no RF
cell and keeps signoff's own extraction. The rejoined netlist keeps the schematic's device names, so
tone_step probes M2 and both followers directly.

A capacitance-only extraction leaves out the metal resistance of the gate rings, the source plates
and the wiring, so the rejoined figures are still slightly kind. `-D rf_netlists=build/extracted`
runs any bench on signoff's finger-by-finger netlist instead, which the results below quote beside
the rejoined figures.

## Results

The signed-off figures come from `signoff run signoff/crestsense.toml` in .ci/run on a clean clone
of 25e52dc, on the rejoined extraction of the drawn leaves (capacitance only, coils lumped), and the
self-test rows from the runs named in them. The finger-split column is signoff's own extraction of
the same layout
(`signoff sim signoff/crestsense.toml lna_ac --corner tt,slow_cold,slow_hot,fast_cold -D rf_netlists=build/extracted`),
and the schematic column comes from
`signoff sim signoff/crestsense.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --schematic` for
each analog bench. Both were run on the circuit before the detector's bias filter and have not been
run again since; the filter carries no current and leaves the LNA alone. vcs_linearity holds at each corner over 30 fixed-seed
mismatch samples, and the worst sample is given. doc/datasheet.md has every figure at every corner.

| Figure | Bench | Limit | Rejoined, tt | Rejoined, worst of four | Finger-split, worst of four | Schematic, worst of four |
|---|---|---|---|---|---|---|
| Gain, pad to RFOUT at 2.44 GHz | lna_ac | 15 dB min | 17.05 dB | 16.52 dB (slow_hot) | 17.43 dB (fast_cold) | 16.24 dB (slow_hot) |
| Noise figure at 2.44 GHz | lna_ac | 4.5 dB max | 1.74 dB | 2.23 dB (slow_hot) | 1.49 dB (slow_hot) | 2.61 dB (slow_hot) |
| S11, 2.40 to 2.48 GHz | lna_ac | -7 dB max | -12.5 dB | -11.6 dB (fast_cold) | -17.4 dB (fast_cold) | -20.3 dB (fast_cold) |
| Vcs linearity, 50 to 150 % | isense_dc | 2 % FS max | 0.003 % | 0.093 % (slow_hot) | | 0.084 % (slow_hot) |
| Sensor loop phase margin, worst of 50/100/150 % | isense_loop | 60 deg min | 69.9 deg | 66.8 deg (fast_cold) | | 70.8 deg (fast_cold) |
| Ved rise, -35 to -25 dBm | ved_step | 10 mV min | 89.9 mV | 69.3 mV (slow_hot) | | 66.2 mV (slow_hot) |
| M2's downswing margin at -25 dBm | ved_step | 0 min (own row) | 64 mV | 47 mV (fast_cold) | | 108 mV (fast_cold) |
| Gain lost from -35 to -25 dBm | ved_step | printed | 0.046 dB | 0.064 dB (slow_hot) | | 0.041 dB (slow_hot) |
| Transient gain from power-up, -30 dBm, at 600 ns | top_tran | 15 dB min | 17.02 dB | 16.45 dB (slow_hot) | | 16.18 dB (slow_hot) |
| Power, whole circuit with both references | top_tran | 11 mW max (tt) | 8.94 mW | | | |
| Transient gain less the same deck's AC gain, worst of ved_step, tone_step, top_tran and the model's runs | all four | +-0.1 dB (own rows) | -0.035 dB | -0.066 dB (slow_hot, top_tran) | | -0.060 dB (slow_hot, top_tran) |
| Model gain against the transistors, on the levels it was not fitted to | model | 0.5 dB max | 0.051 dB | 0.071 dB (fast_cold) | | |
| Model tone rise and Vcs against tone_step | model | 5 % max (own row) | 0.33 % | 1.88 % (slow_hot) | | |
| IIP3, two-tone of the model (stretch) | model | -12 dBm min | -10.2 dBm | -10.3 dBm (fast_cold) | | |
| IIP3, two-tone of the transistors, -25 dBm per tone | model | printed | -10.2 dBm | -10.3 dBm (fast_cold) | | |
| VCS, VED and VEDREF settling at 200 ns into the ADC's 2 pF | tone_step | 0.977 mV max for VED and VEDREF (own rows) | 0.006, 0.026, 0.026 mV | 0.024 mV (slow_hot), 0.054, 0.054 mV (fast_cold) | | |
| VEDRAW settling at 200 ns | tone_step | printed, 1 LSB aim | 0.55 mV | 1.31 mV (slow_hot) | | |
| Ratio of the amplified rises, 50 ohm board | tone_step | printed | 0.979 | 0.786 (fast_cold) to 1.045 (slow_cold) | | |
| Gain the ADC's +-1.5 LSB can move the ratio by | tone_step | 0.5 dB max (own row) | 0.096 dB | 0.111 dB (slow_hot) | | |
| M2's margin at the tone's worst case (135 deg) | model (tone_step) | 0 min (own row) | 151 mV | 149 mV (slow_hot) | | |
| Follower's least current at the tone's worst case (135 deg), RFOUT detector and refdet | model (tone_step) | 0 min (own rows) | 18.5 %, 37.4 % | 10.5 % (slow_cold), 30.5 % (slow_cold) | | |
| Highest VED or VEDREF at the tone's worst case | model (tone_step) | 0.99 V max (own row) | 0.752 V | 0.835 V (slow_cold) | | |
| Faults flagged by the windows (stretch, tt; the LNA as drawn, the sensors as schematic) | faults | 90 % min | 78.7 % (CI of 95da509; 81.3 % with Gear at 5 ps) | | | |
| Controller testbench failures, unknowns after reset (190 cases) | bist_tb | 0 | 0, 0 | | | |
| Reading noise of one VED and one VEDREF reading, an estimate from .noise | reading_noise | 1.6 mV max (own rows) | 1.348, 1.348 mV | 1.425, 1.426 mV (slow_hot) | | |
| Healthy quiet tests ending inconclusive, estimated from the rejected attempts | bist_tb | 0.1 % max (own row) | 0 % (0 of 1,900 attempts rejected) | | | |
| Controller setup and hold slack, route violations | bist_flow | 0 min, 0 max | 34.57 ns, 0.058 ns, 0 | | | |

The run ends SIGNOFF PASS. Every binding row is met, and the IIP3 stretch row is met as well. The
fault-coverage stretch row gates nothing and is printed as missed (78.7 % against 90 % in the CI of 95da509), and
signoff/pending keeps it with its three attempts. `signoff run signoff/crestsense_spread.toml`
ends SIGNOFF PASS: at ss with slow passives, -40 C and 1.26 V, 16 mismatch samples of a healthy part
hold the ratio 7.5 sigma from the top of the production window and 31 sigma from its bottom
(ratio_spread_high 0.133 and ratio_spread_low 0.032 against at most 0.2222, one over 4.5). The drawn leaves alone, from
`signoff run signoff/crestsense_drawn.toml` (rejoined extraction, every corner), end SIGNOFF PASS:
DRC clean and LVS matched for all three, lna_cell gain 16.57 dB, isense_cell line error 0.019 % and
envdet_cell rise 81.0 mV, each the worst of four corners (slow_hot). CI of 25e52dc took 37.7 minutes on 8 cores
and 259.0 core-minutes of CPU time (.ci/run on a clean clone with an empty HOME, which prints the CPU
time), over the 30 minutes and 200 core-minutes that CI is planned for: a 2-core machine would need
about 130 minutes.

The rows marked "own row" are the project's own, in signoff/crestsense.toml after the locked rows;
the specification names no limit for them. Every deck that carries the Q-10 tanks runs Gear at a
5 ps step, since 20 ps damped the tanks by about 0.7 dB, and each prints gain_vs_ac_db, its
small-signal transient gain less a one-point AC analysis of the same deck, which reads lna_ac's
gain at the same corner (doc/notes/bench-transient-step.md). top_tran reads its gain and power at
600 ns, after M1's gate has settled through Rb and Cblk (doc/notes/bench-powerup-settling.md).

The two-tone, the tone margins and the settling figures are printed by the model bench, which runs
bench/two_tone.sp and bench/tone_step.sp at its corner, because signoff runs no bench that no row
uses. The tone's worst case runs there at 135 deg of the 2:1 circle, the worst phase at every corner
and crossing in `make crossings`. The model's gain law is fitted on alternate level runs, always
with the highest one up to the 1 dB point, and judged on the levels between. The IIP3 stretch row is
the model's own two-tone, whose AM-PM term is fitted to the transistors' two-tone, so the two read
the same. The specification marks the Ved rise as a schematic figure. signoff holds every row to
the extraction once the leaves are listed, so ved_rise is judged there, and the schematic figure
beside it comes from the `--schematic` run.

The budget of 0.2 to 0.6 V for Vcs over 50 to 150 % holds at tt (0.202 to 0.602 V) but not at every
corner. Vcs follows Rs's absolute value, which moves with the passives, so it reads 0.185 V at 3 mA
at fast_cold and 0.656 V at 9 mA at slow_hot (`signoff sim signoff/crestsense.toml isense_dc
--corner tt,fast_cold,slow_hot --samples 0`, rejoined extraction).

The crossings (slow transistors against fast passives, fast transistors hot at the low supply, fs
and sf at both temperature ends) are run by `make crossings` outside CI, and doc/crossings.md holds
the table with the commands that made it, at the four corners too. Every binding row holds there on
the rejoined extraction (gain 16.13 dB at worst, S11 -10.6 dB, NF 2.28 dB), and so do the tank
checks (0.052 dB at worst), the tone's worst-case margins (M2 50 mV and the follower 16.6 % at
worst) and the settling (0.15 mV at worst). At -25 dBm, RFOUT dips below M2's saturation edge with
fast NMOS hot at 1.14 V, by 19.5 mV at ff_lowsupply_hot and 2.8 mV at ff_slowpass_hot, which the
table marks as misses of the project's m2_saturated row; the four corners keep 47 mV or more. The
gain lost from -35 to -25 dBm is 0.09 dB or less everywhere, and at -30 dBm M2's margin is 138 mV or
more at every crossing.

## Self-test

| Part | Files | Contents |
|---|---|---|
| model | model/crestsense_model.sv | real-number model: Rapp compression of the output amplitude with its limit below RFOUT's DC level and an AM-PM lag fitted to the transistors' two-tone, LNA current against IREF and input amplitude, Vcs against current and Ved against output amplitude, each sensor with its first-order lag |
| model bench | model/model.tcl, model/model_fit.tcl, model/model_sweep.sv, with the decks bench/model_*.sp and bench/two_tone.sp | block runs at the corner, the transistor two-tone, tone_step at the nominal tone and at its worst case (135 deg), the fit on alternate level runs, the model in Icarus with its own tone step; gain_err_db on the levels not fitted, iip3_dbm, iip3_transistor_dbm, model_rise_err_pct, gain_vs_ac_db of every transient, the settling and the tone's margins |
| crossings | bist/crossings.tcl, doc/crossings.md | `make crossings`: each block's shortest benches and the tone's worst case at eight phases, at the four corners and eight crossings, judged by the locked and the project's own rows |
| windows | bist/windows.tcl, rtl/bist_windows.svh, model/cases.svh, model/reading_noise.svh, doc/windows.md | `make windows`: the production, field and no_reference windows from tone_step over corners, crossings, field corners, the tone level and 4.5 sigma of mismatch and reading noise at the ratio's ends, eight phases of the 2:1 VSWR circle, ADC guard band, the pair means' guard band from the reading noise and hold drift, reset codes; model parameters, reading noise and drift at every corner, crossing and field reference |
| reading noise | bench/reading_noise.sp | .noise at VED and VEDREF with both difference stages amplifying, each reading's noise from 1 kHz to 1 GHz (an estimate), and each held output's drift over 20 us |
| controller | rtl/bist_ctrl.sv | Vcs and VEDRAW tone off, both pedestals, four tone-phase pairs of VED and VEDREF tone on, VEDRAW and Vcs tone off again; the ratio of the amplified rises judged in production or field mode, no_tone, no_reference and store_ok; settle wait, discarded first conversion, retries, ADC time-out |
| controller testbench | rtl/bist_tb.sv, rtl/bist_tb.tcl | Icarus, the controller around the model at each corner's and crossing's parameters; the quiet tests, 100 healthy tests a case with its reading noise and drift |
| controller flow | flow/ | stock OpenROAD flow at the slow and fast corners with a 5 % derate |
| fault campaign | bist/faults.tcl, bist/judge.tcl | 100 Mohm opens and 1 ohm shorts in the LNA's transistors, capacitors and coils, tone_step on each at tt, judged as the controller does with an ideal ADC |
| parametric faults | bist/detune.tcl, doc/detune.md | `make detune`: 34 faults of our own at the four corners through both window sets, each loss beside its verdicts |

The windows come from `make windows` on the rejoined extraction (doc/windows.md). Production mode
judges the ratio against codes 160 to 316 (0.63 to 1.23). The window spans every healthy run on a
50 ohm board, the corners and crossings and tt, ss and ff (and ss and ff against their passives) at
both supply and both temperature ends, and each end is widened by the tone's +-1.5 dB and by 4.5
sigma of mismatch and of one test's reading noise at its own crossing. Field mode judges the ratio
against -2.64 and +1.66 dB of the part's own reading, stored in the application with its antenna
fitted, which holds temperature, supply, the tone's level and the noise of both readings. Without a
valid stored reading the controller reports no_reference and judges against the production window
widened by the 2:1 circle (codes 68 to 566), and end of line stores a reading only when store_ok is
set, inside that window. The Vcs window spans codes 273 to 571, 4.6 sigma of mismatch from the
nearest healthy extreme. The pair means' guard band of 6 codes comes from the reading noise and the
hold drift. signoff/crestsense_spread.toml holds the top of the production window in CI at ss with
slow passives, -40 C and 1.26 V, where the ratio reads highest: 16 mismatch samples of a healthy
part lie 7.5 sigma below it.

A change of the antenna's impedance after the reading was stored reads as detuned. Against a
reading stored at 50 ohm, the field trips at six of the eight phases of the 2:1 circle (-7.2 to
+4.9 dB of ratio), and stays quiet at 45 and 225 deg (+0.9 and +0.6 dB). Against a reading stored at
315 deg, the phase of least rise, every other phase and 50 ohm trip (doc/windows.md, tt, rejoined
extraction).

On the parametric faults (`make detune`, doc/detune.md), every chip fault that loses 4 dB or more is
flagged in production and every one that loses 3 dB or more in the field, at tt, slow_cold,
slow_hot and fast_cold. The smallest loss flagged is 1.1 to 1.7 dB in production and 1.1 to 1.3 dB
in the field. The listed misses are an 18 nH gate coil on the board, which loses about 6 dB from
the source while it raises the tone at RFIN, in production at tt, slow_hot and fast_cold and in the
field at all four corners, and a missing Cdivide in production at slow_cold, whose ratio lies 6
codes inside the window's low end (it reads detuned in the field). The catastrophic campaign flags 81.3 % of 75 faults
(signoff/pending has its three attempts), and the fault sets run the LNA leaf as drawn because the
schematic's healthy ratio falls about 3 dB below the drawn one (doc/notes/faults-schematic-ratio.md).

bist_tb runs 190 cases around the model with each corner's, crossing's and field reference's
parameters: healthy parts in both modes, parts 4 dB low in production and 3 dB low in the field at
every corner and crossing (all detuned), raised gain, no tone, the stored reading at 0, 1023, stale
and not valid, refused end-of-line readings, and steady interferers at 0, 20 and 95 kHz and 1 and
5 MHz at -50 and -40 dBm, each with a healthy part and a 6 dB low one. No faulty part passes and no
healthy part reads detuned. doc/datasheet.md gives the whole case list.

The planted faults are patches in tests/faults/: swapped coils (caught by the gain row), a load coil
with a Q of 1 (gain), a missing via under M1's source (LVS of the drawn lna) and a reversed Ved rise
in the controller (bist_bench).

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failing item is on the pending list. All three configurations pass.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) for the layout scripts,
  and Magic and Netgen, which signoff runs for LVS and extraction.
- Tcl 8.6 with tcltest (the measurements and the tests) and tcllib (the model's simplex, line fit
  and Fourier sums), GNU make and patch. .ci/run installs tcllib where it is missing.
- Icarus Verilog 13 (the model and the controller's testbench), Yosys with its built-in slang
  front end, OpenROAD and the OpenROAD flow scripts with the ihp-sg13g2 platform under `$FLOW_HOME`
  (default `/opt/orfs/flow`).
- Python with matplotlib for `make plots` only (`PLOT_PYTHON`); the plots are committed, so CI does
  not need it.

## Set-up

Run the main job, every bench once at the typical corner:

    make tt

Run the tests and the whole sign-off of every configuration in signoff/ (this is what CI runs):

    make check

Both build the drawn leaves and their rejoined netlists first (`make layout rejoin`).

`make windows` reruns the window derivation and rewrites rtl/bist_windows.svh, model/cases.svh,
model/reading_noise.svh and doc/windows.md. Its sets can run one at a time (`tclsh bist/windows.tcl
SET CORES`, SET one of corners, tone, vswr, field, schematic, mismatch, spread, noise and model) and
be read together; run so, with three jobs a set and up to four sets at once, they took 109 minutes
on 8 cores, the model set alone 95. `make detune` runs the parametric faults and rewrites
doc/detune.md; its six corners, run side by side as one `signoff sim` each, took 53 minutes, half
of it beside another job. `tclsh bist/detune.tcl read build/detune doc/detune.md` judges its runs
again without running them. `make crossings` runs the crossings and rewrites doc/crossings.md (81 minutes with four jobs,
most of them the tone's worst case at eight phases). `tclsh bist/windows.tcl read` and `tclsh
bist/crossings.tcl doc/crossings.md 4 read` rewrite their tables from the run folders without running
again. `make plots` redraws the datasheet plots from the last whole run. `make faults` runs the fault
campaign alone. `make layout` draws the three leaves into build/layout/. `make lna_ac
CORNER=slow_hot` runs one bench at one corner. Each run leaves its deck, log and tables under
build/signoff/.

## Tree

| Folder | Contents |
|---|---|
| spice/ | the blocks and the top |
| bench/ | ngspice decks, the board and ADC fixtures, the measurements in Tcl (measure.tcl, post.tcl) and the deck runner that the model and fault programs share (runs.tcl) |
| bist/ | the self-test's programs: the window derivation (windows.tcl), the controller's verdict for the fault sets (judge.tcl), the fault campaign (faults.tcl), the parametric faults (detune.tcl) and the crossings (crossings.tcl) |
| model/ | the real-number model, its sweep top, its command bench and fit (model.tcl, model_fit.tcl), the generated corner parameters and each corner's reading noise |
| rtl/ | the self-test controller, its generated reset codes and its testbench (bist_tb.sv, run by bist_tb.tcl) |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| layout/ | the KLayout scripts that draw lna, isense and envdet, and the step that rejoins the RF cells of their extraction |
| signoff/ | the configurations (the whole circuit, the drawn leaves, and the ratio's spread at its highest crossing), the locked limits, the pending list, and the crossings and field configurations |
| tests/ | known-answer tests of the measurements, the RF-model netlist test, test decks in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design notes, the crossings and windows tables, plots and the plot script |
