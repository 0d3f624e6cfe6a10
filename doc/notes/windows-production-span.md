# Windows: healthy parts at ss, -40 C, 1.26 V read above the production window

At ss with slow passives, -40 C and 1.26 V, a healthy part's ratio of the amplified rises sat
1.46 sigma of mismatch below the top of the production window (169 to 293), against the 4.5 sigma
that the windows claim. Two of 16 fixed-seed samples on the rejoined extraction read above code 293
on ideal codes (signoff/crestsense_spread.toml, ratio_spread_high 0.687 against at most 0.2222).

The production span took the four corners and eight crossings alone, whose highest ratio is
slow_cold's 1.044. The ratio climbs with supply at slow and cold, so ss at -40 C and 1.26 V reads
1.109, and ss and ff with slow passives at 27 C read 1.096 and 1.106. Those runs were in the field
set, which was checked against the production window only on ideal codes and without mismatch.
Mismatch ran at tt on the schematic and was scaled, and the tone's +-1.5 dB ran at tt alone, where
it moves the ratio by 0.3 %. At ss, -40 C and 1.26 V it moves it by 1.1 %.

The production span now takes every healthy run on a 50 ohm board, the field runs included, and the
field set gains ss with fast passives and ff with slow passives at the supply and temperature ends
they lacked. `make windows` runs the tone's +-1.5 dB and 16 mismatch samples on the extraction at
the two crossings where the ratio reads lowest and highest (ss_fastpass_hot and ss_cold_high), and
each end of the window takes its own crossing's figures. The read step fails if another run holds
either end. The window is 167 to 314, and ratio_spread_high reads 0.149 (6.7 sigma).
