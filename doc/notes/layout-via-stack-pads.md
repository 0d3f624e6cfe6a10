# layout: kit via stacks under the minimum metal area

The first DRC run of envdet gave 21 minimum-area markers (11 of M2.d, 5 of M3.d and 5 of M4.d). Every one sat on a single-cut via_stack from the kit's SG13_dev library that passed through a metal, for example Metal1 to Metal3 at a tap or Metal3 to Metal5 at a capacitor plate. The kit cell draws the metals it passes through as pads just large enough to enclose the cuts, 0.29 by 0.20 um, which is 0.058 um² against 0.144 um² for Metal2 to Metal5.

layout/common.py now squares up every pad that a stack passes through to the minimum area (0.38 um on Metal2 to Metal5, 0.30 um on Metal1) when the kit's pad is smaller. The pads at the two ends of a stack are left as drawn, because the wires that land there usually cover them. A stack that ends on a short stub still needs its own check.
