# Windows: a detuned part passes at slow_cold

With the windows from `make windows`, bist_tb's detuned part (the model's gain 10 dB low) read as a
pass at slow_cold and as detuned at every other corner and crossing. The windows must hold every
healthy part with the worst tone level (-1.5 dB), the worst board reflection (100 ohm, -31 % of rise)
and the worst mismatch sample stacked on the crossing with the least rise (ff_lowsupply_hot,
34.2 mV). That puts the least healthy rise at 16.9 mV, or 12 codes after the ADC's guard band. At
slow_cold the healthy rise is 75 mV, and 10 dB less gain still leaves 13 codes.

No fix is in place. A tighter threshold would flag healthy parts at the stacked extremes, and a
threshold that follows the part needs a reference for the tone level at the pad, which the IP does
not have. bist_tb keeps the case as a listed miss and prints it on every run.
