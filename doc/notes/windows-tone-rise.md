# Windows: the rise threshold falls to one code

`make windows` on the re-centred circuit (rejoined extraction) set ved_rise_min to 1 code, where it
had been 12, and bist_tb's detuned parts (10 dB less gain) then passed at every corner and crossing.

Two changes stack. Cinj went from 50 to 30 fF so that the tone's worst case keeps M2 saturated and
the follower inside its slew, which cut the nominal rise to 19 to 33 mV over the corners and
crossings, and the windows now take the board at eight phases of the 2:1 circle instead of two real
loads. At tt the rise spans 13.3 mV (69 - j37 ohm) to 48.6 mV (28 + j15 ohm) around the circle,
against 28.2 mV at 50 ohm, and the tone's -1.5 dB takes it to 73 %. Stacked on the least crossing
(ss_fastpass_hot, 19.2 mV) with mismatch, the least healthy rise is 6.4 mV, and the ADC's guard band
(INL twice and one step of rounding) leaves one code.

A larger tone would overdrive M2 at the hot fast crossings, and a 10 dB loss moves the rise less
than the board and the tone level do together, so no single rise threshold can separate them. The
detuned cases stay in bist_tb as listed misses. The fix is the reference detector on the tone and
the ratio of the two rises, with the part's own stored reading in the field.
