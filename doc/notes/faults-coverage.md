# Fault campaign: coverage below the stretch row

The first campaign flagged 42 of 69 injected faults (60.9 %) at tt on the schematic, against the
stretch row's 90 %. No run failed and no node passed VDD + 0.5 V, so every miss is a circuit that
reads healthy through the windows. Most misses have no effect on what the self-test can see: an
open in one of the two parallel RF cells of M1 or M2 (the other carries the current), an open at a
bulk or at a bypass capacitor, and a short across the ideal bench supply. Four shorts (the source
coil, M1's source to bulk, Cinj) raise the tone rise instead of lowering it, and the controller has
no upper window on the rise.

No fix is in place. The coverage is printed by the faults bench with every miss named, and the row
stays in signoff/pending.
