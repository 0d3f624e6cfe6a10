# Detector: reading noise made healthy self-tests inconclusive

Each VED and VEDREF reading carried 2.15 to 2.66 mV rms of noise over the case list (reading_noise,
an estimate from .noise on the rejoined extraction, 1 kHz to 1 GHz with ED_SAMPLE low), about 2.6
LSB. bist_tb's quiet tests, 100 tests of a healthy part on a quiet board at every case with that
noise and the hold's drift on each reading, ended inconclusive in 0 to 27 tests of 100. The four pair
means spread past the guard band of 3 codes in 37 to 73 % of the attempts, and the estimate from
that share reached 28 % of tests (ff_slowpass_hot).

The cause was the detector's bias. The 10 uA PMOS source, its mirror and RSET set BIAS, which
reached the rectifier's gate through RGATE alone, so their noise went onto HOLD and VEDRAW, and the
difference stage carried it eightfold into every reading over its few MHz of bandwidth. .noise gave
the PMOS source, its diode and the feed transistor as the largest terms. The guard band and the
windows had been derived from noiseless transients and the ADC's difference error, and bist_tb read
noiseless values, so nothing in CI saw it.

We put RBIAS (300 kohm, twelve rppd segments) and CBIAS (3 pF, cmim) between BIAS and RGATE, a
low-pass at 180 kHz that carries no current. Filters of 200 kohm to 3 Mohm and 0.5 to 20 pF all read
1.24 to 1.46 mV at tt in a hand run on the extraction, because the difference stage's own pair,
mirror and load leave about 1 mV above 300 kHz. The drawn leaf grows from 7,159 to 12,167 um2, with
the chain below the mirror row and CBIAS over it.

The reading noise is now 1.21 to 1.43 mV over the 19 corners, crossings and field references
(reading_noise), against the budget of 1.6 mV that the rows reading_noise_ved and
reading_noise_vedref hold. The guard band on the pair means comes from that budget and the worst hold
drift, 6 codes, and the quiet tests rejected none of 1,900 attempts. make windows widens each ratio
window by the noise of one test, but a whole run did not fit here: four tone_step or model runs took
about 27 minutes a wave on eight cores, so the ratio windows and the model cases are still those of
the circuit before the filter. The listed misses of the parametric faults (lg_18n and
cdivide_missing, rerun alone at the six corners of make detune) kept their ratio codes, and
cdivide_missing at slow_cold moved from 167 (a pass) to 166 (detuned).

A first bench read 0.073 mV. With ED_SAMPLE at VSS the operating point has no path to X and Y but
leakage, and the stage sat at the rail. The deck now lowers the switches' gates only as far as they
still hold X at REF.
