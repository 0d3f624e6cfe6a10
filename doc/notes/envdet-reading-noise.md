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
drift, 6 codes, and the quiet tests rejected none of 1,900 attempts. A whole make windows on the
filtered circuit (its transients on KLU, doc/notes/bench-transient-solver.md) widened each ratio
window by the noise of one test: production from codes 167..314 to 160..316 and the field window
from -2.10 / +1.14 dB to -2.64 / +1.66 dB around the part's own reading, since one test's ratio
scatters by up to 2.09 % (one sigma) at the least field rises. In a whole make detune through
these windows every chip fault that loses 4 dB is still flagged in production and every one that
loses 3 dB in the field, but the 18 nH gate coil on the board, a listed miss, now also passes the
field at tt, slow_cold and fast_cold (ratio 297, 321 and 243 against own readings of 252, 281 and
211), and a missing Cdivide passes production at slow_cold again (166), as it did before the
filter.

A first bench read 0.073 mV. With ED_SAMPLE at VSS the operating point has no path to X and Y but
leakage, and the stage sat at the rail. The deck now lowers the switches' gates only as far as they
still hold X at REF.
