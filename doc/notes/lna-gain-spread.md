# lna: 16 dB at every crossing against M2's downswing at -25 dBm

On the rejoined extraction the LNA read 15.08 dB at ss_fastpass_hot and -7.6 dB S11 at
ss_fastpass_cold, while fast_cold already sat 0.2 mV below M2's saturation edge at -25 dBm
(ved_step). Raising every corner by 1 dB would have put fast_cold 40 mV below the edge, so the
gain spread had to shrink before the gain could rise.

A sweep of the trim, Ls, Lg and the shunt on the rejoined netlists of all twelve corners and
crossings (lna_ac) split the 2.3 dB spread in three parts:

- temperature: about 1 dB from -40 to 125 C, as gm falls at a fixed current;
- passives: about 0.6 dB, fast caps tuning the tank high and fast resistors lowering the shunt;
- transistors and supply: about 0.5 dB between ss and ff.

A smaller Ls raises the gain but widens the transistor spread, and a larger one costs gain faster
than it narrows it. The fix is in the shunt. It is now 350 ohm of rsil (+3100 ppm/K) in series with
165 ohm of rppd (nearly flat), so the shunt rises about 40 % and the whole tank about 16 % from
-40 to 125 C, which cancels most of the fall of gm. The trim grew to 20.2 um to centre the tank near 2.40 GHz at tt (2.47 GHz on fast
caps), and the off-chip Lg went to 7.8 nH, which holds S11 at -10.6 dB or better over the band at
every corner and crossing.

| Figure (rejoined extraction) | before | after |
|---|---|---|
| lna_ac gain, worst of 12 | 15.08 dB (ss_fastpass_hot) | 16.19 dB (ss_fastpass_cold) |
| lna_ac gain, spread over 12 | 2.30 dB | 0.96 dB |
| lna_ac S11, worst of 12 | -7.61 dB | -10.6 dB |
| lna_ac NF, slow_hot | 2.29 dB | 2.21 dB |
| ved_step downswing at -25 dBm, fast_cold | -0.2 mV | +11.9 mV |

The rsil's own process spread (+-14 %) is wider than the rppd's, so the fast-passive crossings now
hold the least gain. Cinj went from 50 to 30 fF at the same time, because the tone's worst case
(+1.5 dB and the worst phase of a 2:1 board) put 0.44 V peak on RFOUT at tt and took RFOUT 45 mV
below M2's edge.
