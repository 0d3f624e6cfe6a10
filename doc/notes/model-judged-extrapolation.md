# Model: a judged level above the highest fitted one

Once the fit took alternate level runs (-40, -30, -24, -18 dBm and so on) and gain_err_db was
judged on the ones between, the model bench at fast_cold read 0.558 dB, over the 0.5 dB row.
fast_cold compresses latest (P1dB -14.95 dBm), so eight levels lie at or below its 1 dB point, and
with strict alternation the highest of them, -15 dBm, was judged while -18 dBm was the last one
fitted. The Rapp law was then judged on its extrapolation 3 dB beyond its data: it read 15.09 dB
where the transistors read 15.65 dB. At the other corners and crossings an odd number of levels
lies in range, so the top one was fitted already.

The highest level at or below the 1 dB point is now always fitted, so every judged level lies
between two fitted ones (model_fit.tcl, level_parts). With an even count in range the two top
levels are both fitted. At fast_cold the error is now 0.071 dB, and over every corner and
crossing 0.105 dB at worst (ff_lowsupply_hot), from the model runs of `make windows`.
