# Model bench: the two-tone needs a 5 ps internal step

The transistor two-tone (bench/two_tone.sp) first ran at the project's usual 20 ps step with Gear
integration. At tt on the extraction it read the intercept at -9.02 dBm, where a run at 2.5 ps reads
-11.37 dBm. At 20 ps the products stood 4.7 dB further below the tones than at 2.5 ps. The cause is
Gear's numerical damping of the tanks at that step, which the level runs met too ("Model bench: the
level runs need a 5 ps step").

The deck now prints on an even 20 ps grid (linearize) but holds ngspice's internal step to 5 ps
(`tran 20p 300n 100n 5p`). That reads -11.27 dBm at tt, 0.10 dB from the 2.5 ps run. The products
settle within 100 ns, so the run stops at 300 ns and the window is 100 to 300 ns, two periods of
the 10 MHz grid. The two halves of the window agree within 0.01 dB at tt and slow_hot.

The two-tone is the longest run of the model bench (2.4 minutes at tt on the extraction), and the
other runs fill the second core in the same time. The bench takes 2.5 minutes a corner on two cores
(`signoff sim signoff/crestsense.toml model --corner tt`).
