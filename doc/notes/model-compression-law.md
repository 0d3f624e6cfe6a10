# Model: the compression law and the intercept

The first fit left the Rapp exponent free. It followed the transistors' gain within 0.04 dB at every
corner and crossing, but it settled near 1.5. The law's leading distortion term is then of fifth
order, not third, so the two-tone run taken 20 dB below the 1 dB point found almost no IM3. The
intercept came out 15 to 25 dB above P1dB and moved from -7 to +11 dBm over the crossings.

The exponent is now held at 1, which gives the law a cubic leading term, as a transistor's
small-signal distortion has. The intercept then sits about 9 dB above the law's own 1 dB point. On
the tt extraction the gain still follows within 0.2 dB, against the specification's 0.5 dB. The
intercept is a figure of a memoryless law. It leaves out the products that the bias network's
baseband and second-harmonic impedances add, so a two-tone run on the transistors may read lower.

A second choice concerns the input network, which compresses too. RFIN per volt of source EMF falls
by 1.3 dB at -15 dBm on the tt extraction, and the model's fixed H_SOURCE cannot follow that. The law
is therefore fitted against the model's own RFIN (H_SOURCE times the EMF). A fit against the measured
RFIN put gain_err_db at 0.48 dB at tt. The model's gain then follows the transistors at equal source
power, and above -21 dBm its RFOUT reads high by about as much as the input network compresses.
