# Extraction: joining plain fingers with ng moved the detector by 12 %

With the reference detector and the difference stages in place, each envdet leaf extracted to about
100 single-finger MOS devices, and the whole circuit carries two of them. tone_step's 5 ps run at tt
took 189 s on the rejoined extraction, against 71 s before, and every transient of the top grew by
about as much.

The first fix joined the plain fingers of every schematic device the way the RF cells are joined,
into one device with the schematic's w and ng and the fingers' areas summed. That cut the run to
111 s, but envdet_cell's rise at -25 dBm went from 90.6 to 101.3 mV at tt. The model takes ng
fingers as one device with shared diffusion. A 28-finger sink (w 56u, l 2u) with the extracted areas
reads 27.2 fF of drain capacitance at 2.44 GHz as ng=28 and 38.0 fF as 28 separate fingers, and that
capacitance loads the follower's source, which sets its slew at the top of the tone.

The plain fingers are now joined as one finger repeated by m, with their mean areas and perimeters.
ngspice then gives exactly the separate fingers' currents and charges (envdet_cell 90.59 against
90.58 mV), at the cost of the ng version. The kit's threshold mismatch is scaled by m times the area,
so a joined device keeps the spread of its fingers taken together.
