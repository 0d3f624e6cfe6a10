# lna_ac: noise over a band

lna_ac's .noise was widened from the single point at 2.44 GHz to 17 points from 2.36 to 2.52 GHz, for
the datasheet plot. wrdata then stopped on "no such vector onoise_spectrum", because after a sweep
the current plot is noise2, which holds the integrated totals. The deck now selects noise1 with
setplot before wrdata. The figures at 2.44 GHz did not move (16.614 dB gain, 2.057 dB NF at tt on the
schematic, before and after).
