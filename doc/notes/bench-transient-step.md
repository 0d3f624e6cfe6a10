# Benches: Gear at 20 ps damped the tanks

tone_step, ved_step and top_tran ran Gear with a 20 ps step, about 20 steps a 2.44 GHz period. Gear's
numerical damping is then comparable to the loss of the Q-10 tanks, so every transient read low. At
tt on the rejoined extraction tone_step read 0.160 V at RFOUT and a 28.2 mV tone rise, where a 5 ps
run reads 0.175 V (lna_ac's 17.1 dB) and 34.3 mV. ved_step at fast_cold kept 24 mV of M2's downswing
at -25 dBm at 20 ps and lost it at 5 ps (-6.5 mV). The windows, the tone's worst-case margins that
sized Cinj, and the crossings all stood on the damped runs.

Every deck that carries a tank now runs at 5 ps and checks itself. Each one also runs a one-point
AC analysis at 2.44 GHz on the same circuit and prints gain_vs_ac_db, its small-signal transient
gain less that AC gain. tone_step takes it from a tenth of the tone, ved_step from its -35 dBm
segment, top_tran at -30 dBm, and two_tone from a -40 dBm tone ahead of the two tones. At tt the
tone_step check reads -0.021 dB at 5 ps, -0.004 dB at 2.5 ps and -0.001 dB at 1.25 ps. On the circuit before
M2's gate moved (lna-cascode-gate.md), a trapezoidal run at 20 ps read RFOUT 0.9 % low and the tone
rise 4 % low against Gear at 5 ps, so we kept Gear.

The tone rise itself settles less cleanly. At tt it reads 34.2, 35.9 and 34.9 mV at 5, 2.5 and
1.25 ps (reltol=1e-3), a scatter of about 3 % that does not shrink with the step. The gain is
settled at 5 ps, so that is the step we use, and the windows carry the scatter in their spread.

To pay for the finer step, the runs were cut:
- tone_step runs the ADC's two track phases (400 ns) as a tone-off run of its own at 20 ps, where
  no RF is present. The tone run then starts with each sampling capacitor already on its output
  and is 175 ns long.
- ved_step starts from a held ADC load, so its tone-off segment is 20 ns and each level 120 ns
  (six time constants of VED).
- The model bench runs the tone's worst case at one phase of the 2:1 circle (135 deg, the worst at
  every corner in `make crossings`), and the eight phases stay in the make targets.

At tt on the rejoined extraction tone_step takes 136 s, ved_step 190 s and top_tran 190 s. top_tran
was later lengthened from 400 to 600 ns so that M1's gate settles first (bench-powerup-settling.md).
