# lna: M2's gate moved from VDD to VDDL

With the transients at a step that holds the tank, ved_step at fast_cold put RFOUT's -25 dBm
troughs 6.5 mV below M2's gate less its threshold. RFOUT sits below VDD by the drop of the sense
resistor and of Ld's series loss, about 105 mV at 6 mA, and M2's gate sat on VDD, so the whole drop
came off the downswing. The crossings had shown up to 38 mV under the edge even on the damped
20 ps runs (ff_lowsupply_hot, ff_slowpass_hot and fs_hot).

M2's gate (the lna pin VCASC, with its 4 pF cmim bypass) now goes to VDDL in the top, so the sense
resistor's 60 mV no longer counts against RFOUT. M1's drain sits 60 mV lower, which it can take.
The drawn lna changed only in its pin label. On the rejoined extraction the gain at slow_hot fell
from 16.60 to 16.51 dB, the NF rose from 2.21 to 2.23 dB, and the -25 dBm margin at fast_cold went
from -6.5 to +47 mV (5 ps runs). Cinj stays at 30 fF: the tone's worst case keeps M2 0.149 V or
more above its edge at the four corners, and the follower keeps 16.6 % of its current at slow_cold.
