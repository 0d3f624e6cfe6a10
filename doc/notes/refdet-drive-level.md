# refdet: the reference detector ran at a higher level than RFOUT's

The first reference detector took the tone from TONE through Cc (0.25 pF) alone. Against the
follower's input of about 16 fF that put 94 % of the tone on REFIN, about 0.23 V peak at tt, while
RFOUT carries 0.14 V (schematic) to 0.18 V (extraction) during the tone. tone_step at tt on the
schematic read a reference rise of 62.6 mV against RFOUT's 25.0 mV, the reference follower kept
only 49 % of its idle current, and VEDREF reached 0.64 V at the nominal tone, so the tone's worst
case would have come close to the ADC's full scale.

A cmim from REFIN to VSS (Cdivide, 91 fF) now makes a capacitive divider with Cc, which puts about
70 % of the tone on REFIN. Both capacitors are cmim, so the division tracks over process and only
the follower's own 16 fF spreads. At tt on the schematic the reference rise is 38.6 mV against
RFOUT's 25.4 mV, and the reference follower keeps 61 % of its current.
