# top_tran: the gain read before M1's gate had settled

At 5 ps steps top_tran at slow_hot read a transient gain 0.102 dB below the same deck's AC gain,
outside the 0.1 dB tank row, while tone_step and ved_step at the same corner read -0.044 and
-0.050 dB. top_tran starts from a supply ramp of 50 ns and read its gain over the 20 periods before
400 ns. A probe run (20 ps steps, 1 us, slow_hot, rejoined extraction) showed M1's gate still 2 mV
below its final 0.635 V at 400 ns: IREF's mirror charges Cblk (5 pF) and M1's Cgs through Rb
(10 kohm of rppd), a time constant of about 66 ns at slow_hot. The gain climbed from 16.33 dB at
350 ns to 16.39 dB at 400 ns, and the supply current was still 1.2 % under its final value. Vcs
settles later still, at about 600 ns, since the sensor loop follows the LNA current.

top_tran now runs to 600 ns, about eight time constants after the ramp, and reads the gain and
the power there. At slow_hot the gain check reads -0.065 dB and the power 7.59 mW (from 7.50 mW);
at tt -0.035 dB and 8.35 mW (`signoff sim signoff/crestsense.toml top_tran --corner
tt,slow_cold,slow_hot,fast_cold`, rejoined extraction). The run costs half as much again.
