# The noise estimate counted every sampled term at full weight

**Seen:** the noise bench printed 388.8 uV at fast_hot (row noise, at most 400 uV; stretch 250 uV):
2 x 188.1 uV of the bandgap and buffer at VB, 62.9 uV frozen on X, 74.1 uV of the OTA and 10.2 uV
kT/C_L, added in quadrature at full weight. A whole-circuit run with a +10 mV kick on C_L after
settling (design review I1) showed V_REF returning by the same fraction α each refresh, 0.298 /
0.266 / 0.342 at typical / slow_cold / fast_hot with the three-clock refresh of that design.

**Cause:** the hold is a first-order switched-capacitor low-pass, V_L[k] = V_L[k-1] + α (V_OUT[k] -
V_L[k-1]). Noise that each period samples anew (the bandgap and buffer through G at the freeze, the
charge frozen on X) reaches V_REF with variance weight α/(2-α) above the hold's corner
f_h = α/(2πT); below f_h the bandgap's noise is the same in successive periods and passes whole.
The estimate left the hold out.

**Fix:**

- The estimate is v_n² = G²[v_bg²(f < f_h) + w² v_bg²(f > f_h)] + w² v_x² + v_ota² + kT/C_L,
  w² = α/(2-α). The bandgap's .noise spectrum (wrdata of onoise_spectrum, 20 points a decade from
  1 Hz to 100 MHz) is split at f_h by integrating it as .noise does, a power law between points;
  the two bands must add up to onoise_total within 1%. G·v_bg below f_h is printed as its own term
  (vn_bg_lo_uv): it is the part that depends on the 1 Hz lower bound. The OTA's term is the hold's
  own noise and stays whole; kT/C_L repeats a part of it and is kept.
- α is measured by the noise bench in its own run of the whole circuit at code 15 at the corner
  (bench/noise_alpha.inc): 250 fC is taken from C_L in the first steady sleep, then V_REF is read
  1 us after s3 opens at each of the next five refreshes. The corrections are taken from one read
  to the next, at the same point of each period, so that what the period does to V_REF outside the
  refresh drops out of their ratios; α_1 .. α_3 are one minus the ratios of successive corrections
  and α their geometric mean. A first attempt took each correction across one refresh (20 ns
  before s3 closes to 1 us after it opens); at slow_cold V_REF moves about -24 uV between the read
  after one refresh and the read before the next, and α_1 read 0.171 against 0.19 for the later
  refreshes (`bash .ci/run` on a clean clone of 5c4a0ba). The bench refuses a kick under 1 mV,
  corrections that do not all undo it, alphas that spread by more than 0.03, and an α outside
  0 to 1; pavsc.noise refuses a missing, non-numeric, zero or above-one α wherever it is used.
- α is designed: the steady refresh is cut from three clocks (38-40) to two (38-39), at the
  calibration's bias and with the present s3 (design review J3).
- The weighting is checked on a 3000-period record of the model, within 2% (note "The hold's noise
  weighting on a long record of the model").

**Result** (`bash .ci/run` on a clean clone of 42732f4; whole circuit for α, block .noise for the
spectra; each term in uV rms):

| corner | α (α_1, α_2, α_3) | f_h (Hz) | w | G v_bg < f_h | G w v_bg > f_h | w v_x | v_ota | kT/C_L | v_n |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.2215 (0.2215, 0.2215, 0.2214) | 705 | 0.353 | 95.1 | 108.0 | 19.8 | 65.1 | 9.1 | 159.4 |
| slow_cold | 0.1984 (0.1984, 0.1984, 0.1983) | 631 | 0.332 | 77.3 | 85.9 | 16.4 | 56.3 | 8.0 | 129.8 |
| fast_hot | 0.2550 (0.2551, 0.2551, 0.2548) | 812 | 0.382 | 116.0 | 136.8 | 24.1 | 74.1 | 10.2 | 195.9 |

The same block figures at full weight give 388.8 uV at fast_hot; the architecture's estimate of
about 188 uV at fast_hot was for α = 0.34. The bandgap's band below f_h and the OTA's term are not
averaged by the hold: at fast_hot they make 138 of the 196 uV in quadrature, so a lower α would
shrink only the rest, at a slower recovery.

The noise target row (noise_target, at most 225 uV, 10% under the specification's stretch) is met
at every corner in that run, at the first attempt, and is binding since.
