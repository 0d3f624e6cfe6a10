# Extraction: RF cells simulated finger by finger

With the drawn leaves in place, lna_ac read 1.09 dB NF and 18.56 dB gain at tt, against 1.98 dB and
17.49 dB on the schematic, which runs the same RF model. signoff simulates each finger of an rfnmos
cell as its own device (w = 3 um, ng = 1), so M1's two 40-finger cells become 80 devices. The RF
model adds a fixed gate resistance to every device (rgo, 40 ohm), which the 40-finger device carries
once and the 80 single fingers carry in parallel. The model's charge length also changes below three
fingers. signoff's own help states the effect: up to 20 % more gate capacitance and less gate
resistance.

We sign off on the extraction as the specification asks, and we quote the schematic figures beside
it, since they are the more cautious NF. Both meet every row at every corner. The 166 single-finger
RF devices also slowed the transient benches about 40 times (ved_step from 15 s to over 10 minutes at
tt), so the models configuration runs with reltol=1e-3. At tt that reads the transient gain 0.15 dB
below the run at reltol=1e-4 (18.39 dB against 18.54 dB), which agrees with the AC gain of 18.56 dB,
and it cut top_tran from 12 to 4.5 minutes.

This netlist is no longer the one signed off. Both configurations now run the rejoined extraction,
with each RF cell joined back into its schematic device (doc/notes/extraction-rejoined.md), and the
finger-by-finger figures are quoted beside it only.
