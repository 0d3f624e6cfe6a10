# crestsense datasheet

crestsense is a 2.4 GHz low-noise amplifier hard IP for IHP SG13G2 with built-in self-test. An
inductively degenerated cascode in sg13_lv MOS at 1.2 V drives a mixer input, and two sensors report
its health as DC voltages for the chip's housekeeping ADC. Vcs follows the LNA supply current through
a high-side sensor, and Ved follows the output envelope. A small controller turns the radio's own
2.44 GHz tone on and off at the TONE pin, reads the sensors through the ADC and flags a dead, an
overcurrent or a detuned amplifier, with the antenna connected.

A reference detector (refdet), a second copy of the detector, reads the tone's own envelope at TONE,
and each detector ends in a difference stage that puts about eight times its change since the tone
was off on a small pedestal. The ratio of the two amplified rises is the transfer from TONE to RFOUT,
with the tone's level and the detector's spread cancelled. The controller judges it against
population windows on a tester (production mode) and against the part's own reading stored in the
application (field mode). On the parametric faults it flags every chip fault that loses 4 dB in
production and 3 dB in the field, at each of the four corners.

M1, M2 and both detectors' input followers are the kit's RF transistors (rfnmos, rfmode=1). The gate
coil Lg (7.8 nH, Q 20) is off-chip. The source and load coils (1.1 nH and 5 nH, Q 10) are lumped and
not drawn. The drawn part is three leaf cells, lna, isense and envdet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad; Lg lands here. The match is tuned with 150 fF of pad and ESD capacitance at RFIN, and S11 misses -7 dB without it |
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
is the real-number model fitted at each corner from block runs on the rejoined extraction. The rejoined
and model rows come from the clean-clone CI of 25e52dc; the finger-split and schematic rows were run
on the circuit before the detector's bias filter, which carries no current, and not again since.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| Gain, pad to RFOUT at 2.44 GHz (dB) | 15 min | rejoined extraction | 17.05 | 16.65 | 16.52 | 16.64 |
| | | finger-split extraction | 18.03 | 17.60 | 17.63 | 17.43 |
| | | schematic | 16.79 | 16.37 | 16.24 | 16.44 |
| Noise figure at 2.44 GHz (dB) | 4.5 max | rejoined extraction | 1.74 | 1.38 | 2.23 | 1.40 |
| | | finger-split extraction | 1.12 | 0.89 | 1.49 | 0.89 |
| | | schematic | 2.07 | 1.66 | 2.61 | 1.69 |
| S11, 2.40 to 2.48 GHz, worst (dB) | -7 max | rejoined extraction | -12.5 | -12.9 | -13.4 | -11.6 |
| | | finger-split extraction | -17.8 | -18.4 | -17.9 | -17.4 |
| | | schematic | -22.8 | -22.7 | -24.7 | -20.3 |
| Vcs line error, 50 to 150 %, worst of 30 samples (% FS) | 2 max | rejoined extraction | 0.003 | 0.001 | 0.093 | 0.002 |
| | | schematic | 0.003 | 0.001 | 0.084 | 0.002 |
| Sensor loop phase margin, worst of 50/100/150 % (deg) | 60 min | rejoined extraction | 69.9 | 71.8 | 72.6 | 66.8 |
| | | schematic | 73.2 | 75.4 | 75.2 | 70.8 |
| Ved rise, -35 to -25 dBm (mV) | 10 min | rejoined extraction | 89.9 | 86.9 | 69.3 | 92.4 |
| | | schematic | 82.9 | 81.4 | 66.2 | 83.5 |
| M2's downswing margin at -25 dBm (V) | 0 min, own row | rejoined extraction | 0.064 | 0.142 | 0.097 | 0.047 |
| | | schematic | 0.128 | 0.203 | 0.154 | 0.108 |
| Gain lost from -35 to -25 dBm (dB) | | rejoined extraction | 0.046 | 0.049 | 0.064 | 0.034 |
| | | schematic | 0.031 | 0.032 | 0.041 | 0.025 |
| Transient gain from power-up, -30 dBm, at 600 ns (dB) | 15 min | rejoined extraction | 17.02 | 16.60 | 16.45 | 16.63 |
| | | schematic | 16.76 | 16.32 | 16.18 | 16.43 |
| Power with both sensors and references (mW) | 11 max at tt | rejoined extraction | 8.94 | 7.75 | 8.13 | 9.85 |
| | | schematic | 8.35 | 7.22 | 7.59 | 9.17 |
| Transient gain less the same deck's AC gain, worst of ved_step, tone_step, top_tran and the model's runs (dB) | +-0.1, own rows | rejoined extraction | -0.035 | -0.055 | -0.066 | -0.012 |
| | | schematic (ved_step, tone_step, top_tran) | -0.035 | -0.052 | -0.060 | -0.015 |
| Model against transistors, worst gain error on the levels not fitted (dB) | 0.5 max | model | 0.051 | 0.050 | 0.046 | 0.071 |
| Model tone rise and Vcs against tone_step, the worse (%) | 5 max, own row | model | 0.33 | 1.46 | 1.88 | 1.10 |
| Model small-signal gain, RFIN to RFOUT (dB) | | model | 17.02 | 16.59 | 16.45 | 16.57 |
| Input 1 dB compression (dBm) | | rejoined extraction | -16.1 | -15.8 | -16.5 | -15.0 |
| IIP3, two-tone at -25 dBm per tone (dBm) | | rejoined extraction | -10.2 | -7.7 | -9.2 | -10.3 |
| IIP3, two-tone run of the model (dBm) | -12 min, stretch | model | -10.2 | -7.7 | -9.2 | -10.3 |

Rows marked "own row" are the project's own, in signoff/crestsense.toml after the locked rows; the
specification names no limit for them. Every deck that carries the Q-10 tanks runs Gear at a 5 ps
step with the KLU solver (doc/notes/bench-transient-solver.md) and checks its transient gain
against a one-point AC analysis of the same circuit, which reads lna_ac's gain at the same corner;
at 20 ps the tanks were damped by about 0.7 dB (doc/notes/bench-transient-step.md). The power-up run reads its gain and power at 600 ns, after M1's
gate has settled through Rb and Cblk (doc/notes/bench-powerup-settling.md).

The match is tuned with 150 fF of pad and ESD capacitance at RFIN, and S11 misses -7 dB without it
(-5.5 to -6.4 dB at the four corners, lna_ac on the rejoined extraction with the 150 fF left off).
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
the gain error at 0.106 dB at worst (ff_lowsupply_hot), and the IIP3 lies between -12.0 and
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
and a tone rise of 21.1 to 39.7 mV over the corners and crossings. Around the 2:1 VSWR circle the
rise at tt spans 14.7 mV (69.5 - j36.8 ohm) to 59.0 mV (28.1 + j14.9 ohm). Cinj is sized for the tone's worst
case, 1.5 dB up at the worst phase of the circle, which must keep M2 saturated and the detector's
follower inside its slew at every corner and crossing (table below and doc/crossings.md). During
the test the tone leaves through the antenna at -30.6 dBm (tone_step, tt, rejoined extraction, into
the board's 50 ohm). With settle_cycles of 32 it is on for about 17 us an attempt (four tone-phase pairs
of VED and one VEDREF conversion), so about 70 us at most over four attempts.

| Tone figure (tone_step in the model bench, rejoined extraction; clean-clone CI of 25e52dc, crossings from the model runs of `make windows`) | tt | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|
| Tone rise, 50 ohm board (mV) | 33.6 | 39.7 | 29.3 | 27.5 | 21.1 (ss_fastpass_hot) |
| M2 margin at the tone's worst case, 135 deg (V) | 0.151 | 0.198 | 0.149 | 0.158 | 0.052 (ff_slowpass_hot) |
| Follower's least current at the worst case, 135 deg (% of idle) | 18.5 | 10.5 | 14.3 | 26.4 | 16.2 (sf_cold) |
| Transient gain at a tenth of the tone less the AC gain (dB) | -0.017 | -0.035 | -0.042 | +0.002 | -0.043 (ff_slowpass_hot) |
| The model's tone rise and Vcs against tone_step, worse of the two (%) | 0.33 | 1.46 | 1.88 | 1.10 | 2.68 (ss_fastpass_hot) |

The worst case is run at eight phases of the circle at every corner and crossing by `make
crossings`, and 135 deg (28.1 + j14.9 ohm) is the worst for both margins everywhere, so the model
bench in CI runs that phase alone. The worst crossings come from the model runs of `make
windows`, and the tone rises from its tone_step runs.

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

The detector's bias reaches the rectifier's gate through RBIAS (300 kohm, rppd) and CBIAS (3 pF,
cmim), a low-pass at 180 kHz that carries no current, so the noise of the bias PMOS, its mirror and
RSET stays off the gate. Each VED or VEDREF reading then carries 1.21 to 1.43 mV rms of noise over
the corners, crossings and field references, an estimate from .noise (reading_noise on the rejoined
extraction, 1 kHz to 1 GHz with ED_SAMPLE low and the output on the ADC's 2 pF through 200 ohm).
About 1.0 to 1.1 mV of it lies above 300 kHz, so readings 1.9 us apart are uncorrelated, and most of
it is the difference stage's own input pair, mirror and load. A held output also drifts on leakage,
by at most 1.57 mV over 20 us (ff with fast passives at 125 C and 1.14 V). ngspice has no periodic
noise analysis and its devices are silent in transient, so these figures are estimates, and
bist_tb adds them to every VED and VEDREF reading of its quiet tests.

The controller must drive ED_SAMPLE as follows:

- high whenever no test runs, and through the tone-off readings, so that no node floats;
- VEDRAW, the raw tone-off level for the loud check, is read only while ED_SAMPLE is high, because
  its conversion kicks the sampling capacitor. A VEDRAW conversion that starts from another channel
  or from VSS ends at least 400 ns before ED_SAMPLE falls: after a conversion from VSS, VEDRAW
  recovers with a time constant of about 45 ns at slow_hot, 1.3 mV short at the end of the 200 ns
  track phase, 0.2 mV at 300 ns and 0.03 mV at 400 ns, and VED would carry eight times what is left
  when ED_SAMPLE falls. bist_ctrl throws that conversion away and drops ED_SAMPLE on the clock after
  the next, which starts from VEDRAW's own level;
- low before the tone comes on. tone_step drops it 38 ns ahead, by which time the pedestal has
  settled from the switches' charge injection (about -2 mV);
- VED and VEDREF are read 150 ns or more after the tone comes on, as tone_step reads them.

A missing tone at TONE, or a broken refdet, leaves both rises near zero. A missing Cinj, or an open
in RFOUT's detector, leaves the reference rise normal and RFOUT's rise missing, so the ratio falls
and the part reads as a fault of the LNA, a safe fail that blames the amplifier. The controller
reports the first two as no_tone and the last two as detuned (Controller, below).

| Figure (tone_step, rejoined extraction, clean-clone CI of 25e52dc) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Raw rise, RFOUT detector / refdet (mV) | 33.55 / 34.27 | 39.73 / 38.04 | 29.25 / 30.07 | 27.52 / 34.96 |
| Amplified rise, VED / VEDREF (codes) | 269.9 / 275.7 | 322.9 / 309.0 | 231.7 / 238.3 | 221.9 / 282.3 |
| Ratio of the amplified rises | 0.979 | 1.045 | 0.972 | 0.786 |
| Gain the ADC's +-1.5 LSB costs on the ratio (dB, 0.5 max) | 0.096 | 0.083 | 0.111 | 0.105 |
| Pedestal (V) | 0.152 | 0.160 | 0.165 | 0.141 |
| Offset / charge injection (mV) | 1.14 / -1.98 | 1.10 / -1.59 | 1.55 / -1.36 | 0.94 / -2.62 |
| Stage gain | 7.86 | 7.94 | 7.74 | 7.87 |
| VED and VEDREF settling at 200 ns (mV, 0.977 max) | 0.026 | 0.008 | 0.011 | 0.054 |
| VEDRAW settling at 200 ns (mV) | 0.55 | 0.98 | 1.31 | 0.20 |
| Highest VED or VEDREF at the tone's worst case (V, 0.99 max, model bench) | 0.752 | 0.835 | 0.672 | 0.666 |
| Stage power, drawn leaf alone (mW, 0.15 max) | 0.126 | 0.116 | 0.116 | 0.139 |

VEDRAW misses 1 LSB at 200 ns at slow_hot (1.31 mV), a shortfall of the raw channel only, which the
loud check's window carries. Power at tt is 8.94 mW with everything in place (top_tran).

### Controller

bist_ctrl (rtl/bist_ctrl.sv) runs on the 20 MHz housekeeping clock. One attempt reads:

1. Vcs and VEDRAW with the tone off and ED_SAMPLE high (the loud check and the first tone-off pair);
2. with ED_SAMPLE low, VED and VEDREF with the tone still off (the two pedestals);
3. with the tone on, four pairs of VED conversions, the tone inverted by tone_phase for the second of
   each pair, then VEDREF;
4. with the tone off and ED_SAMPLE high again, VEDRAW and Vcs.

It waits settle_cycles after every tone, tone_phase or channel change and throws away the first
conversion after each channel change, since the ADC's sampling capacitor still holds the other
channel. An attempt counts only when the two tone-off readings of Vcs and of VEDRAW agree within 4
codes, VEDRAW is below the quiet limit and the four pair means of VED agree within the guard band
of 6 codes. Otherwise it is retried, and after `retries` more attempts the result is inconclusive,
never detuned. An ADC that does not answer within 200 cycles ends the test with adc_error.

Inconclusive results come from a received signal, which raises VEDRAW, moves a tone-off reading or
beats with the tone. Reading noise alone rejected none of 1,900 attempts of a healthy part on a quiet
board (bist_tb's quiet tests, 100 tests at each of the 19 cases with each case's noise and drift on
every VED and VEDREF reading). No attempt in 100 bounds a case's rejected share at 3 % (95 %
confidence), so fewer than 0.0001 % of such tests end inconclusive, and none of them read detuned.

A received signal beats with the tone on VED. Inverting the tone reverses the sign of the beat's
cross term, so the two readings of a pair cancel it at any offset slow enough to stay put between
them, 0 Hz included. A faster beat spreads the pair means and reads inconclusive.

The verdict:

- Vcs, the mean of its two tone-off codes, below vcs_lo is dead and above vcs_hi is overcurrent;
- the VED rise is the mean of the eight tone-on codes less VED's pedestal, the reference rise is
  VEDREF on less its pedestal, and `ratio` is round(256 * VED rise / reference rise), held to 0 to
  1023;
- a reference rise below ref_rise_min is no_tone, a missing tone at TONE or a broken refdet;
- production mode (mode 0) judges the ratio against ratio_lo to ratio_hi;
- field mode (mode 1) judges 256 * ratio against own_ratio * field_lo to own_ratio * field_hi, where
  own_ratio is the part's reading stored in the application with its antenna fitted;
- in field mode without a valid stored reading (own_valid low, or own_ratio 0 or 1023) the
  controller sets no_reference and judges against noref_lo to noref_hi, the production window widened
  by the 2:1 circle's span. A pass there also sets store_ok, and the application stores `ratio` as
  the part's own only then, so an end-of-line reading outside the widened window (a board fault
  present then) is refused;
- a ratio outside its bounds is detuned. Dead and no_tone each suppress detuned, since a dead
  amplifier has no gain and a missing tone proves nothing about it. pass is set when none of dead,
  overcurrent, detuned and no_tone is.

A missing Cinj or an open in RFOUT's detector leaves the reference rise normal and takes RFOUT's
rise away, so the part reads detuned. That is a safe fail, but it blames the LNA for a fault of the
tone path or the sensor.

| Port | Width | Function |
|---|---|---|
| clk, rst_n | 1, 1 | clock, asynchronous active-low reset |
| start | 1 | runs one test; ignored while busy |
| mode | 1 | 0 production, 1 field; latched at start |
| own_ratio, own_valid | 10, 1 | the stored reading and its valid bit, used in field mode; codes 0 and 1023 are never valid |
| adc_code, adc_valid | 10, 1 | conversion result and its strobe |
| adc_start, adc_sel | 1, 2 | conversion request; 0 VCS, 1 VED, 2 VEDREF, 3 VEDRAW (read only while ed_sample is high) |
| tone_en, tone_phase | 1, 1 | turns the test tone on; inverts it on the second VED conversion of each pair |
| ed_sample | 1 | drives ED_SAMPLE: high when idle and while the tone-off raw levels are read, low from the pedestals until the tone is off; reset 1 |
| window_load | 1 | loads the window registers below; ignored while busy |
| vcs_lo, vcs_hi | 10 each | Vcs window |
| ref_rise_min | 10 | least reference rise, below which no_tone |
| ratio_lo, ratio_hi | 10 each | production window on the ratio |
| field_lo, field_hi | 10 each | field bounds in 256ths of own_ratio |
| noref_lo, noref_hi | 10 each | window without a valid stored reading |
| settle_cycles | 8 | wait after every tone, tone_phase or channel change (32 in the testbench) |
| retries | 3 | unusable attempts tolerated before inconclusive |
| ratio | 10 | the measured ratio, 256 for a rise equal to the reference rise |
| busy, done | 1 each | test running; done is a one-cycle pulse |
| pass, dead, overcurrent, detuned, no_tone, inconclusive, adc_error | 1 each | verdict |
| no_reference | 1 | field mode without a valid stored reading |
| store_ok | 1 | the application may store `ratio` as the part's own |

With settle_cycles of 32 each conversion takes about 1.9 us, 2.1 us after a channel change, so an
attempt takes about 28 us, with the tone on for about 17 us of it (read from the sequence, not
measured).

### Windows

`make windows` derives the reset codes from tone_step, the bench that measures what the controller
reads, on the rejoined extraction. It runs the four corners and eight crossings, and each process
(tt, ss and ff, and ss and ff against their passives) at both temperature and both supply ends
against its own reading at 27 C and 1.2 V (the field set). The production window spans every one of
these runs on a 50 ohm board. Its low end is ss with fast passives at 125 C and 1.14 V (0.7235) and
its high end ss at -40 C and 1.26 V (1.1081), and each end is widened by the tone's +-1.5 dB and by
4.5 sigma of 16 fixed-seed mismatch samples and of one test's reading noise in root sum of squares,
all at that end's own crossing. The board runs at
eight phases of the 2:1 VSWR circle at tt, and the levels take 30 mismatch samples at tt on the
schematic. A mismatch spread is taken as 4.5 sigma of the samples' fitted normal. The ADC's
difference error of +-1.5 LSB on each rise is the guard band, taken at the least rises that each
set holds, and every code is rounded outward. doc/windows.md has every run.

The guard band on the pair means (6 codes) takes the ADC's difference error on two means and the
range that a reading noise of 1.6 mV leaves on four means in one attempt of ten, in root sum of
squares, and adds the worst hold drift over a tone pulse (0.92 codes). From the reading noise runs,
one test's ratio scatters by 1.50 % (one sigma) at ss with fast passives, 125 C and 1.14 V, by
0.88 % at ss, -40 C and 1.26 V, and by 2.09 % at the least rises of the field runs. Every figure of
this section comes from the whole `make windows` on the present circuit (doc/windows.md).

| Window | Healthy spread | Reset codes | Distance from the nearest healthy extreme |
|---|---|---|---|
| Vcs | 0.272 to 0.549 V | vcs_lo 273, vcs_hi 571 | 4.62 and 4.62 sigma (sigma 11.4 mV) |
| VEDRAW with the tone off (quiet limit) | 0.481 V or less | 500 | |
| Reference rise | 150.4 codes or more | ref_rise_min 147 | 7.01 sigma (sigma 0.91 codes) |
| Ratio, production (50 ohm board) | 0.644 to 1.202 | ratio_lo 160, ratio_hi 316 (+-2.96 dB about 0.878) | 4.83 and 4.78 sigma |
| Ratio, field, against own_ratio | 0.872 to 1.026 of own | field_lo 189, field_hi 310 (-2.64 / +1.66 dB) | |
| Ratio, no_reference | 0.280 to 2.118 | noref_lo 68, noref_hi 566 (+-9.20 dB about 0.766) | |
| Tone-off readings agree, pair means agree | | 4 codes, 6 codes | |

The production window's top end is held in CI by signoff/crestsense_spread.toml at ss with slow
passives, -40 C and 1.26 V. There 16 fixed-seed mismatch samples of a healthy part read a mean ratio
of 1.111 with a sigma of 1.4 %, which lies 7.5 sigma below the ratio at which the ADC's worst
reading leaves the window and 31 sigma above the bottom end (rows ratio_spread_high and
ratio_spread_low, which hold the sigma over the mean headroom to 1/4.5).

The field window holds temperature, supply and tone level. Its worst change is -1.05 dB, ss from
27 C to 125 C at 1.14 V, the tone's range moves the ratio by up to 0.14 dB, and the guard band
enters twice (the stored reading and the present one) at the least rises the part's own board can
give, 47 codes of VED at the circle's lowest phase, in root sum of squares with 4.5 sigma of both
readings' noise. The noise is taken at the least rises of the field runs on a 50 ohm board (116
and 159 codes), not at the circle's lowest phase, where a part's readings are noisier.

A change of the antenna's impedance after the reading was stored moves the ratio and reads
detuned, a fault of the receive path. Against a reading stored at 50 ohm, field mode trips at
six of the eight phases of the 2:1 circle (0, 90, 135, 180, 270 and 315 deg, -7.2 to +4.9 dB), and stays quiet at 45 and 225 deg (+0.9 and +0.6 dB). Against a reading stored at 315 deg,
the phase of least rise, every other phase and 50 ohm trip (+3.0 to +12.2 dB). The field therefore
tolerates no VSWR change that moves the ratio by more than -2.6 or +1.7 dB (tt, rejoined
extraction, ideal ADC codes, doc/windows.md).

Stacked together, the largest rise (ss at -40 C and 1.26 V), the tone at +1.5 dB, the circle's
highest phase and 4.5 sigma of mismatch would put VED at 1.06 V, past the ADC's full scale. Such a
reading clips at the top code and reads a lower ratio than the part has. The full_scale row holds
0.99 V at the tone's worst case at the four corners (0.83 V at worst).

### Parametric faults

`make detune` runs 34 parametric faults of our own at tt, slow_cold, slow_hot and fast_cold with
tone_step and lna_ac, the LNA leaf as drawn (its rejoined extraction with each passive under its
schematic line) and the sensors as schematic (doc/notes/faults-schematic-ratio.md), and judges each
through both window sets. Field mode judges against the healthy part's own reading at the same
process at 27 C. The faults are the output trim up by 20 to 150 % and down by 30 to 80 %, Ld at 3,
3.8 and 8 nH, Ld at Q 5 and 2, Ls at Q 3 and 1.5, Ls at 0.55, 2.2 and 3.3 nH, a wrong Lg on the
board (3.3, 12 and 18 nH), Cblk with 80 to 97 % of its plate lost, Mb off its width (M1 at 33, 67
and 160 % of its current), a bridged shunt, and five that break a sensor or the tone path with the
LNA good. doc/detune.md has the table with each loss beside its verdicts.

| Corner | Production: smallest loss flagged / largest passed (dB) | Field: smallest flagged / largest passed (dB) |
|---|---|---|
| tt | 1.25 / 6.06 (lg_18n) | 1.25 / 6.06 (lg_18n) |
| slow_cold | 1.26 / 3.08 | 1.26 / 5.98 (lg_18n) |
| slow_hot | 1.69 / 6.07 (lg_18n) | 1.31 / 6.07 (lg_18n) |
| fast_cold | 1.13 / 5.98 (lg_18n) | 1.13 / 5.98 (lg_18n) |

Every chip fault that loses 4 dB or more is flagged in production, and every one that loses 3 dB or
more in the field, at all four corners, so both aims are met for faults on the chip. The largest
chip losses passed are 3.39 dB in production (tt) and 1.80 dB in the field (fast_cold). The 18 nH
gate coil on the board loses about 6 dB from the source while it raises the tone at RFIN, and it is
a listed miss in production at tt, slow_hot and fast_cold (ratio 297, 307 and 243) and in the field
at all four corners (ratio 297, 321, 307 and 243 against its references' 252, 281, 281 and 211),
since the field window also carries the noise of both readings. Of the broken sensors and tone paths, an open
Cc reads no_tone, an open copy transistor in the current sensor reads dead, and an open follower in
RFOUT's detector and a missing Cinj read detuned. A missing Cdivide reads detuned at every corner in
the field and at tt, slow_hot and fast_cold in production, and it is a listed miss in production at
slow_cold, where its ratio of 166 lies 6 codes inside the window's low end.

### Interferers

bist_tb runs the controller around the model, whose received signal adds to the tone as a rotating
phasor with the tone's phase. A steady signal at -50 and -40 dBm from the board, at 0 Hz (in phase
and in quadrature), 20 kHz, 95 kHz, 1 MHz and 5 MHz from the tone, each with a healthy part and one
6 dB low, in field mode:

| Offset | Healthy part | 6 dB low |
|---|---|---|
| 0 Hz, in quadrature | pass | detuned |
| 0 Hz, in phase | pass | detuned |
| 20 kHz | pass at -50 dBm, inconclusive at -40 dBm | detuned |
| 95 kHz | inconclusive | inconclusive |
| 1 MHz | pass | detuned |
| 5 MHz | inconclusive | inconclusive |

No 6 dB low part passes and no healthy part reads detuned. The closest is slow_hot under a -40 dBm
signal on the tone's own frequency and in phase with it, which reads 221 against its field bound of
218.3: the signal leaves the pair mean about 12 % under the quiet rise, because the detector is past
its knee, and the pair means agree.

### bist_tb cases

At each of the four corners, the eight crossings and ss at -40 C and 1.26 V: a healthy part in
production and in field mode at +1 % and -1 % of ADC gain error (pass), the end-of-line reading (pass with no_reference and
store_ok), a part 4 dB low in production (ratio 85 to 130, detuned), 3 dB low against its own
reading (ratio 103 to 158, detuned), 10 dB low (detuned), a dead and an overcurrent part, and a
broken RFOUT detector (detuned). Beside them: a part 3 dB high in both modes (detuned), no tone and a
broken refdet (no_tone), own_ratio at 0, at 1023 and not valid (pass with no_reference), a reading
stored at the circle's high and low phases (detuned) and one of another healthy part (pass),
end-of-line readings 12 dB low and 9 dB high (detuned with no_reference, refused), the interferers
above, a silent ADC, starting, stopping and toggling received signals, a start while busy, a reset in
mid-test and a window load while busy. The field cases take their own reading from an end-of-line
run of the same part at its process at 27 C, stored only when store_ok is set. In a simulation of
their own (the quiet tests), a healthy part of each of the 19 cases is tested 100 times in
production mode on a quiet board, with its case's reading noise, drawn afresh with a fixed seed, and
hold drift on every VED and VEDREF reading.

### Fault coverage

The faults bench injects opens (100 Mohm in series) at every terminal and shorts (1 ohm) across every
terminal pair of the LNA's five transistors (M1 and M2 as two RF cells each, and Mb), its seven cmim
capacitors and the two lumped coils, runs tone_step on each at tt and applies the production windows
with an ideal ADC. The LNA leaf runs as drawn and the sensors as schematic, as in the parametric set.
Two shorts on Mb join terminals on one net and are listed as untestable. A run that fails, or puts a node
beyond VDD + 0.5 V, counts as a miss.

Coverage is 81.3 % (61 of 75; `signoff sim signoff/crestsense.toml faults --corner tt`), against the
stretch row's 90 %, with Gear at 5 ps. The clean-clone CI of 95da509, whose campaign runs
trapezoidal at 10 ps with KLU, reads 78.7 %: three runs (M1's gate-source shorts and M2a's bulk
open) stop on KLU's singular-matrix warning and count as misses. The 14 misses leave the ratio within -0.5 and +0.1 dB of the healthy part and
Vcs within 4 %:

- the bulk opens of the four RF cells and of Mb: 5;
- Mb's gate open, Cbias's two opens and Cvdd's two opens, which change noise and nothing a self-test
  reads: 5;
- the drain and source opens of one M2 cell, which the other cell carries: 4.

A 5 kohm resistor from VDDL to M2's gate would make Cvdd alone ground the gate, so that Cvdd's opens
read a ratio of 0.169, but it costs 0.21 dB of gain at tt, and it was not kept. signoff/pending
records the three attempts.

## Controller implementation

bist_ctrl goes through the kit's stock OpenROAD flow by `tclsh flow/bist_flow.tcl` (flow/config.mk,
flow/constraint.sdc), timed after routing at the slow and fast Liberty corners with a 5 % derate
(`signoff sim signoff/crestsense.toml bist_flow` on 4051c71). Yosys reads 2,157 generic cells,
three times the earlier controller, most of them the divider and the field bounds.

| Figure | Value |
|---|---|
| Setup slack, worst of slow and fast | 34.57 ns |
| Hold slack, worst of slow and fast | 0.058 ns |
| Violations after detailed routing | 0 |

bist_tb (rtl/bist_tb.sv) runs 190 cases (bist_tb cases, above) and reports no failure and no unknown
output after reset. Two cases are printed and not counted: settle_cycles of zero, below the sensor
lags, and a burst that covers only the tone-on readings, which leaves both tone-off readings quiet.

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
| windows, guard band, reading noise and hold drift at every case, crossings' model figures | `make windows` (doc/windows.md), its sets run side by side as `tclsh bist/windows.tcl SET 3` and read by `tclsh bist/windows.tcl read 3` |
| parametric faults | `make detune` (doc/detune.md), its six corners run side by side as one `signoff sim` each |
| fault coverage, controller testbench | `signoff sim signoff/crestsense.toml faults --corner tt` and `signoff sim signoff/crestsense.toml bist_tb`, before the clean-clone CI run, which repeats both |
| crossings | `make crossings` (doc/crossings.md) |
| drawn leaves alone | `signoff run signoff/crestsense_drawn.toml` (SIGNOFF PASS) |
| ratio spread at ss, -40 C, 1.26 V | `signoff run signoff/crestsense_spread.toml` in .ci/run (SIGNOFF PASS) |
