# isense layout: pSD gaps between single-gate PMOS

Every transistor in isense is drawn as single-gate kit cells placed 0.6 um apart, so that the mirrors, the cascodes and the input pair can be interleaved gate by gate. The first DRC run gave 27 pSD.b markers along the PMOS row. Each pmos cell draws its own pSD 0.18 um beyond its active area, which leaves a 0.24 um gap between neighbours, and pSD.b asks for 0.31 um.

We now draw one pSD rectangle over the whole PMOS row. The same rule fired where the vertical substrate ties at the ends of the NMOS row stop 1 um above the horizontal tie under the row. A short pSD patch now joins each vertical tie to the rail.
