# lna layout: Metal1 notch between two wires of one net

The IREF node of the lna joins the bottom of Rb, the drain and gate of the diode Mb and a via stack up to the top plate of Cbias, all on Metal1 above Mb. The first DRC run gave one M1.b marker there (space or notch under 0.18 um) although every shape on that spot belonged to IREF. The wire from the Cbias stack stopped at the left edge of Rb's contact head, and the wire from Mb's gate contact began 0.055 um to the right of it. Both wires had the same height, so the two ends left a slot 0.055 um wide between them, and the deck checks a notch like a space whatever the net.

The wire from the stack now runs on to the right end of Rb's head and overlaps the gate wire, so the two merge into one shape. In layout/lna.py, wires of one net that meet are drawn to overlap, and never to end at the edge of a third shape.
