# isense: VCS too slow for the ADC's track phase

With the ADC's 2 pF switched onto VCS from VSS, VCS read 118 mV low after 50 ns and was still
3.1 mV low at the end of the 200 ns track phase. This came from a transient of the isense_cell circuit
with the ADC model switched on at t = 0, at tt and 6 mA on the schematic. The ADC asks for 1 mV.

Mp is a current source, so VCS sees Rout alone. That was 20k, which gives a 40 ns time constant
with the track capacitor, and a 0.6 V step at 150 % needs 6.4 time constants to come within 1 mV.

R1 and Rout are now built from a 270 ohm unit (rppd 2u by 1.8u). It has the same 3.6 um2 as the 1k
unit before it, so mismatch does not change, and R1 is still 3 units and Rout 20, which keeps the
ratio. Mp carries four times the current (110 uA at 150 %) and is four times wider (40u, 8 fingers).
At 9 mA from VSS, VCS now comes within 1 mV of its final value in 129 ns at slow_hot (schematic).
The time constant is 12 ns there, so most of that time is the loop, which recovers from the step
coupled into PG through Mp's gate-drain capacitance. The same bench on the extraction of the drawn
isense reads at most 0.07 mV of error at 200 ns at the four corners and 0.12 mV at the crossings
(ff_slowpass_hot, 9 mA, from VSS). At its operating point on the schematic, the sensor draws 55 uA
more at 6 mA, which is 66 uW at tt.
