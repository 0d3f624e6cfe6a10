# envdet: the difference stage settled too slowly into the ADC

The first cut of the difference stage ran its first stage at 10 uA with a 0.4 pF Miller capacitor
and drove VED straight from the second stage. Run alone at tt on the schematic, with a 50 mV input
step and the ADC's 2 pF switched on from VSS, its output still moved by 6 mV between 200 ns and
400 ns after the step. The feedback factor is about 1/8, so the loop crossed over near 4 MHz and
settled with a time constant of about 43 ns, and the 2 pF sat inside the loop.

The tail was doubled to 20 uA and the Miller capacitor halved to 0.2 pF, which puts the loop's
crossover near 15 MHz in the hold phase. Because the same amplifier is a unity follower while
ED_SAMPLE is high, its bandwidth there is eight times higher, so the 2 pF had to leave the loop. VED
is therefore taken through Riso (2.2k), which keeps the ADC's capacitor out of the amplifier's
second pole and costs 4 ns of RC at the pin. With the largest step (0.94 V from VSS at slow_cold),
the output is within 0.1 mV of its final value 150 ns after the ADC connects, and the follower
phase rings once and is settled within 50 ns. The stage draws 0.114 mW from VDDAMP at tt.
