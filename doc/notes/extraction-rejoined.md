# Extraction: RF cells rejoined into their schematic devices

signoff's own extraction splits every rfnmos cell into single fingers (w = 3 um, ng = 1), and the RF
model adds its fixed gate resistance (rgo, 40 ohm with rfmode=1) once a device. M1's two 40-finger
cells carry 20.5 ohm of gate resistance as drawn, and 1.0 ohm as 80 fingers in parallel. The model's
charge length also changes below three fingers. On that netlist lna_ac read 17.45 dB, 1.49 dB NF and
-12.5 dB S11 at slow_hot, where the same layout with each cell joined back into one device reads
16.33 dB, 2.29 dB and -9.1 dB.

`make rejoin` now takes Magic's extraction of lna and envdet (`signoff extract layout/extract.toml`,
a configuration that names no extracted netlist of its own) and joins the fingers back with
layout/rejoin.tcl. Fingers are grouped by model, gate, bulk, channel nets, length and finger width,
and shared out in order among the schematic devices of that group, each by its ng. A rejoined device
keeps the schematic's name, orientation, w and ng, and the sum of its fingers' diffusion areas and
perimeters on the net each touches. Every wiring capacitor and every other device stays as
extracted. A finger that no schematic device owns, or a finger count that differs from the
schematic's, stops the step. Both configurations name the result with the cells' `extracted` key,
and signoff checks that it is the schematic's circuit and keeps Magic's capacitance, so every row,
the crossings, the model and the windows run on it. isense has no RF cell and keeps the tool's
extraction.

The rejoined netlist keeps the schematic's device names, so the benches can probe M2 and the
detector's follower directly on it. The transients also run about 40 times faster than on the
finger-split netlist (tone_step 30 s at tt).

A capacitance-only extraction still leaves out the metal resistance of the gate rings and the source
plates, so the rejoined figures are slightly kind.
