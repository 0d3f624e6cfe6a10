# lna: input match and bias after the move to the RF model

On the kit's RF model with 3 um fingers and Cinj at the pad, the first LNA read 17.8 dB and 1.86 dB NF
at tt, but with 14 mA instead of 6 mA. Mb had been redrawn as one 3 um finger while M1 grew to
140 fingers, so the mirror ratio went from 1:67 to 1:140. The gate branch also showed only 57 ohm of
real part, and with the pad, wiring and Cinj (230 fF) in front of it the board saw 34 + j15 ohm, so S11
was -12 dB.

A sweep of M1 size, Ls and Lg at tt showed that a larger Ls raises the real part slowly (34 to 43 ohm
from 1.1 to 1.8 nH) and costs about 1 dB of gain for every 0.3 nH. We kept Ls at 1.1 nH, made M1 two
RF cells of 40 fingers (240 um), and moved the off-chip Lg to 7 nH, which cancels the reactance across
the band. The board then sees 36 ohm and S11 is -14 dB or better at every corner. Mb is one 3.3 um
finger, a ratio of 1:73 that gives 6.0 mA at tt after the DC drop of Ls. A single 120 um M2 saved
cascode capacitance but raised NF by 0.13 dB at tt, so M2 stays at two cells like M1.
