# Model bench: tone_step reads the rises before they settle

With the difference stages and refdet in the model, model_rise_err_pct read 6.13 % at tt on the
schematic, over its 5 % row. The model reads its tone step settled, while tone_step reads the rises
150 ns after the tone comes on (205 ns). A copy of the nominal tone_step that held the tone to 505 ns
shows that the rises are still growing at 205 ns, those of the RFOUT detector most:

| Figure | Model | tone_step, 205 ns | Same run, 505 ns |
|---|---|---|---|
| tone_rise_mv | 26.64 | 25.36 | 26.30 |
| ref_rise_mv | 38.92 | 38.64 | 39.30 |
| amp_rise_codes | 212.9 | 200.6 | 212.1 |
| ref_amp_rise_codes | 311.1 | 310.0 | 318.4 |
| rise_ratio | 0.684 | 0.647 | 0.666 |

At 405 ns the amplified rise is within 0.12 % of its value at 505 ns, and at 305 ns within 0.9 %.
Against the 505 ns run the model is within 2.8 % on every figure.

The slow part has a time constant of about 50 ns in both detectors. Part of it is the detector's own
creep ("tone_step: the detector's own creep read as ADC settling"). The rest comes from the
difference stage once ED_SAMPLE is low. REF, which is fed from PGATE and is cut off from X in the hold
phase, dips by 1.1 mV in the RFOUT detector and 1.9 mV in refdet after the tone comes on and recovers
at the same rate, so we take the stage's swing to disturb the leaf's PGATE bias. A run that kept
ED_SAMPLE high, so that neither output swings, read a raw rise of 25.92 mV at 205 ns, which is about
60 % of the way from 25.36 to the settled 26.30 mV. VEDRAW also carries the ADC's 2 pF where refraw
carries none, so it recovers later.

The difference stage now takes its bias from a diode of its own (PGATEAMP), apart from the
detector's PGATE. With that, a copy of tone_step at slow_hot on the rejoined extraction that held the
tone to 505 ns read its raw rises at 205 ns within 0.05 % of those at 505 ns, so tone_step keeps its
timing. The rest of the model's error came from its own detector run ("both detectors on one IBIAS
in the detectors' run").
