# Benches: the detector's bias filter doubled the transients' time, and CI timed out

After the bias filter went into the detector, the clean-clone CI of that commit ran 73 minutes and
431.5 core-minutes, against the 30 minutes and 200 core-minutes that CI is planned for, and the model
bench stopped at its 30-minute limit at all four corners, so the model and tone-margin rows gave no
value. Run alone at tt, ved_step took 789 s on the filtered circuit against 457 s before it.

The cause was the solver, not the devices. The filter's twelve resistor segments and its capacitor
couple to many nets in the extraction (about 100 wiring capacitors on the chain's nets in each
detector), and the default sparse solver's factor time more than doubled: over the first 40 ns of
ved_step at tt, 16.8 s before the filter and 36.4 s after, with 1,010 and 1,180 equations. Ideal
resistors in place of the twelve segments took as long (64 s), so the kit's resistor model was not
the cost.

The transient decks (ved_step, tone_step, top_tran, two_tone and the model's decks) now use KLU. The
same 40 ns take 17.3 s on the filtered circuit, and ved_step at tt takes 4.4 minutes. ved_step at tt,
top_tran at tt and slow_hot and tone_step at tt print the same figures as with the default solver to
every printed digit. The .noise benches (lna_ac, reading_noise) keep the default solver, which KLU
breaks.

At the cold corners (slow_cold, fast_cold and the cold crossings) and at ss_typical KLU warns of a
singular matrix at the operating point, on an internal equation of M2b's model or on the detector's
amp node, and recovers by gmin stepping. The operating point it reaches agrees with the default
solver's within 1.6 uV on every node (tone_step at slow_cold). The parametric fault set fails a run on
that warning, so make detune strips the KLU line and keeps the default solver, as it ran before.
