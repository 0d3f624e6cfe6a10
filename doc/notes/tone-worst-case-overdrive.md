# Self-test tone: M2 and the follower overdriven at the tone's worst case

tone_step now puts the board on the 2:1 VSWR circle at 2.44 GHz (vswr and vswr_phase, a resistor in
parallel with a fixed 2 nH and a capacitor) and prints two margins while the tone is on.
m2_margin_v is RFOUT's lowest point less M2's saturation edge (VDD less M2's threshold with the tone
off), and follower_margin_pct is the detector follower's least drain current as a percentage of its
tone-off current.

With Cinj at 50 fF and Lg at 7 nH, the tone's worst case (+1.5 dB and eight phases) on the
rejoined extraction at tt read as follows.

| Phase | Board | Tone rise | m2_margin_v | follower_margin_pct |
|---|---|---|---|---|
| 0 deg | 100 ohm | 44.0 mV | 0.152 V | 15.8 % |
| 90 deg | 40 + j30 ohm | 95.8 mV | -0.009 V | 0.18 % |
| 135 deg | 28 + j15 ohm | 104.0 mV | -0.043 V | 0.05 % |
| 180 deg | 25 ohm | 95.8 mV | -0.007 V | 0.19 % |
| 315 deg | 69 - j37 ohm | 35.0 mV | 0.163 V | 16.8 % |

At the nominal tone and 50 ohm the rise was 54.2 mV. Cinj makes the tone a current into the pad
node, so its voltage at RFIN follows the impedance there, and the board behind Lg moves the rise from
35 to 104 mV around the circle. The worst phase (135 deg) lies between the two real loads that the
benches ran before. There RFOUT swung below M2's edge, and the follower's 120 uA sink could no longer
slew BUFFER on the falling half of the swing, so the follower's current fell to 0.05 % of idle.

Cinj was cut to 30 fF (2.2 kohm at 2.44 GHz), and Lg went to 7.8 nH for S11. The worst case then
reads, on the rejoined extraction, with the worst phase at 135 deg everywhere:

| Corner | Tone rise, nominal | m2_margin_v, worst | follower_margin_pct, worst |
|---|---|---|---|
| tt | 26.5 mV | 0.121 V | 8.4 % |
| slow_cold | 31.1 mV | 0.167 V | 2.5 % |
| slow_hot | 23.2 mV | 0.119 V | 7.9 % |
| fast_cold | 23.0 mV | 0.124 V | 14.7 % |
| ff_slowpass_hot | 22.6 mV | 0.015 V | 12.0 % |

M2 now stays saturated at the four corners and at ff_slowpass_hot. The follower kept only 2.5 % of
its idle current at slow_cold, at the edge of its slew, so envdet's sink went from 120 to 280 uA
(doc/notes/envdet-follower-slew-tone.md). The worst case then keeps 21.4 % at slow_cold and
27.5 % or more at every crossing (model bench and doc/crossings.md).

The figures come from `signoff sim signoff/crestsense.toml tone_step --corner tt,slow_cold,slow_hot,fast_cold`
with and without `--at tone_peak=0.2971 --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315`, and
the same on signoff/crossings/crossings.toml at ff_slowpass_hot.
