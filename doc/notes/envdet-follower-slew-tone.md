# envdet: input follower slewing at the tone's worst case

At the tone's worst case (+1.5 dB and the 135 deg point of the 2:1 VSWR circle) RFOUT swings up to 0.286 V peak at slow_cold. With the 120 uA sink, the follower's least drain current during the tone fell to 2.2 % of its tone-off current at slow_cold, 7.8 % at tt and 4.9 % at sf_cold, so BUFFER slewed on every falling half of the tone. These figures come from a scratch deck, not kept, that drove the tone at its worst case and probed the follower's current as tone_step now does, on the rejoined extraction, at phase 135 deg, which is the worst of the eight phases at every corner and crossing. tone_step itself reads 21.4 % at slow_cold after the fix (model bench).

The cause is the load on BUFFER, which is larger than the earlier sizing assumed. We measured the 2.44 GHz admittance at BUFFER of the extracted leaf with the follower taken out. At slow_cold it is 44 fF, made up of 18 fF through the coupling cap into GATE, 13.5 fF of sink drains and 11 fF of wiring. The follower's own source junction comes on top.

More sink current is the fix, but every 2u/2u sink finger brings about 1.1 fF of drain junction and overlap, and the longer BUFFER bar adds wiring too. The first tries were patched into the extraction and run through the same scratch deck:

| Sink | Least current, slow_cold, 135 deg | RFOUT peak |
|---|---|---|
| 200 uA (20:1) | 14.6 % | 0.276 V |
| 240 uA (24:1) | 14.5 % | 0.300 V |
| 280 uA (28:1) | 17.4 % | 0.300 V |

The sink is now 280 uA (56u/2u, 28 fingers). As drawn, the longer row added 7 fF of wiring to BUFFER, mostly to IBIAS and VSS, so BUFFER carries about 70 fF in all. The filter cap and RFILTER were moved up 2 um to clear the longer mirror row, and the feed's drain returns to the PMOS diode in Metal3. The leaf grew from 2,446 to 2,620 um2, and DRC and LVS are clean.

On the rejoined extraction the least follower current at 135 deg now reads as follows. In the last column the tone was raised at each corner until RFOUT reached 0.30 V peak.

| Corner | Before | After | After, 0.30 V peak |
|---|---|---|---|
| tt | 7.8 % | 29.5 % | 22.8 % |
| slow_cold | 2.2 % | 22.4 % | 17.4 % |
| slow_hot | 8.8 % | 27.5 % | 19.3 % |
| fast_cold | 13.3 % | 35.8 % | 24.5 % |
| ss_fastpass_hot | 13.6 % | 33.3 % | 20.7 % |
| ss_fastpass_cold | 8.0 % | 30.2 % | 18.2 % |
| ff_lowsupply_hot | 18.3 % | 39.0 % | 26.7 % |
| ff_slowpass_hot | 13.4 % | 34.2 % | 25.8 % |
| fs_cold | 7.4 % | 29.6 % | 22.2 % |
| fs_hot | 13.5 % | 34.5 % | 26.0 % |
| sf_cold | 4.9 % | 26.7 % | 20.0 % |
| sf_hot | 11.1 % | 32.0 % | 24.1 % |

tone_step at slow_cold with the same worst case prints a follower margin of 21.4 %.

The extra 160 uA costs 0.19 mW at tt (top_tran, 8.31 to 8.50 mW on the extraction). The follower's gain rises with its current, so its load on RFOUT fell slightly, to 9.65 fF at tt and 9.82 fF at fast_cold, the worst corner (AC admittance of the extracted leaf at 2.44 GHz). Because the downswing no longer compresses, the detector gives a little more rise. ved_step now reads 79.6, 77.7, 60.7 and 82.7 mV at tt, slow_cold, slow_hot and fast_cold (72.4, 73.8, 57.8 and 75.7 mV before), and envdet_cell reads 78.8 mV at slow_hot, its worst corner (70.3 mV before). All of these are on the extraction.
