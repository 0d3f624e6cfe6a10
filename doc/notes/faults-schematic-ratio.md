# Fault sets: the schematic's healthy ratio falls outside the windows

The first catastrophic campaign through the ratio windows, and the first parametric set, ran every
leaf as its schematic at tt. The healthy part read a ratio of 0.667 (code 171), against 0.979 on the
rejoined extraction, and so read detuned in production. On the schematic the tone at RFIN is
20.6 mV against 24.7 mV as drawn, and RFOUT carries 0.142 V against 0.176 V, while refdet's rise is
39.3 mV against 34.0 mV. Lg is centred on the drawn input, whose layout capacitance (Cblk's bottom
plate and the pad-side wiring) the schematic leaves out, so the schematic's input sits off its
resonance and takes about 1.5 dB less tone. REFIN carries less parasitic load on the schematic, so
refdet reads about 1.3 dB more. The two errors add in the ratio.

Both sets now run the LNA leaf as drawn: its rejoined extraction, with each capacitor and resistor
written under its schematic line (faults::drawn_leaf), so that a fault lands on the device that the
schematic names and the wiring capacitance stays. The sensors and the top stay schematic. The
healthy ratio then reads 0.988 at tt (0.979 with every leaf extracted), and a run takes 61 s
against 64 s on the schematic. With every leaf extracted it takes 133 s, most of it isense's
extraction, which CI's budget cannot carry for 76 runs.
