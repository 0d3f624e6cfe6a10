# isense layout: VCS track beside the Miller node

After Mp grew to eight fingers and the scaling resistors to 2 um units, isense_loop read 62.4 deg of
phase margin at fast_cold on the extraction, against 70.7 deg on the schematic
(`signoff sim signoff/crestsense.toml isense_loop --corner fast_cold`, 150 %).

Runs with the wiring capacitors of one net left out of the extracted isense pointed at VCS. Its
channel track ran between COMP and FIRST_OUT along the whole channel, which the wider array had made
longer, and had 16 fF to each. Mp drives VCS with voltage gain from its gate, so the two capacitors fed Mp's drain back into the
first-stage output around the Miller capacitor.

The VCS track now runs between VDDL and VDD, which are both held by large capacitance. The margin at
fast_cold is 66.8 deg on the extraction, and 67.6 deg at the worst crossing (ss_fastpass_cold).
