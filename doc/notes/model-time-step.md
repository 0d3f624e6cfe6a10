# Model bench: the level runs need a 5 ps step

The first level runs of the model bench used the project's usual 20 ps step with Gear integration.
They read the transient gain about 0.3 dB low and RFIN 4 % low, and they stopped on "Timestep too
small" at -15 dBm on the extraction (-12 dBm on the schematic). A 10 ps step still stopped at
-12 dBm. Trapezoidal integration at 20 ps ran through but read 0.46 dB high at -12 dBm.

The level runs now take 5 ps. They agree with 10 ps, and with reltol=1e-4, within 0.02 dB. Each run
covers only 16.4 ns, so the finer step costs about 3 minutes a corner on three cores.
