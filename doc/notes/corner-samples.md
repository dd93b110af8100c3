# Mismatch samples at slow_cold and fast_hot

The sign-off runs its eight mismatch samples at typical only. `make corner-samples` runs top15's
eight samples of the same fixed seeds at slow_cold and at fast_hot, with the nominal run of each,
outside CI (`signoff sim signoff/pavsc.toml top15 --corner slow_cold,fast_hot --samples 8 -j 4
--out build/corner-samples`; about 70 core-minutes). The rows it prints are the sign-off's, read
at these corners; the rows without samples hold only the nominal runs in CI.

## The design of 3c19eb4 (PTAT ramp sink), trapezoidal integration

Whole circuit, the core's five cells extracted, bandgap, buffer and shifters schematic.

| run | err_mv | residual (signed) | bp_at_s4_mv | settle_us | startup_err_mv | x_min_v | idd_ua | trim |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 4.65 | -0.354 | 9.56 | 139.95 | 0.04 | -0.0693 | 3.45 | 16 |
| slow_cold, sample 1 | 4.89 | -0.092 | 4.07 | 136.55 | 1.02 | -0.0702 | 3.61 | 16 |
| sample 2 | 0.70 | -0.345 | 73.4 | 143.95 | 2.33 | -0.0943 | 3.40 | 14 |
| sample 3 | 9.55 | -0.515 | 134.7 | 139.65 | 0.83 | -0.0706 | 3.26 | 12 |
| sample 4 | 2.22 | -0.133 | 33.8 | 139.75 | 1.03 | -0.0695 | 3.42 | 11 |
| sample 5 | 4.77 | -2.388 | 44.1 | 150.45 | 5.62 | -0.0963 | 3.27 | 17 |
| sample 6 | 6.74 | -1.025 | 51.6 | 146.66 | 3.14 | -0.0772 | 3.33 | 18 |
| sample 7 | 9.66 | -0.272 | 30.1 | 142.75 | 1.56 | -0.0666 | 3.31 | 22 |
| sample 8 | 0.29 | +0.102 | 7.21 | 137.15 | 2.30 | -0.0694 | 3.54 | 14 |
| fast_hot | 2.59 | -0.176 | 0.08 | 105.95 | 1.06 | -0.0979 | 6.50 | 16 |
| fast_hot, sample 1 | 3.35 | -0.067 | 0.06 | 105.05 | 1.08 | -0.0934 | 6.71 | 16 |
| sample 2 | 1.03 | -0.121 | 0.09 | 106.45 | 0.57 | -0.0902 | 6.44 | 15 |
| sample 3 | 6.20 | +0.039 | 0.09 | 104.15 | 0.20 | -0.0896 | 6.22 | 13 |
| sample 4 | 0.20 | -0.021 | 0.08 | 104.40 | 0.16 | -0.0940 | 6.45 | 13 |
| sample 5 | 2.85 | -0.097 | 0.07 | 108.15 | 1.08 | -0.0962 | 6.30 | 17 |
| sample 6 | 3.76 | +0.226 | 0.07 | 107.15 | 1.14 | -0.0939 | 6.33 | 17 |
| sample 7 | 6.02 | +0.418 | 0.08 | 107.65 | 1.39 | -0.1056 | 6.31 | 19 |
| sample 8 | 2.80 | -0.025 | 0.09 | 104.60 | 0.82 | -0.0964 | 6.61 | 15 |

Misses at these corners (rows that the sign-off holds at typical's samples or at the nominal
corners): the residual in 3 of 8 samples at slow_cold (-0.515, -1.025 and -2.388 mV against 0.5),
settle in sample 5 at slow_cold (150.45 us against 150), startup_err in 3 samples at slow_cold (to
5.62 mV against 2), bp_at_s4 in 6 samples at slow_cold (to 134.7 mV against 10), x_min in sample 7
at fast_hot (-0.1056 V against -0.1). The code-15 error stays inside 12 mV (worst 9.66 mV).

**Cause:** at slow_cold the ramp sink's units run at 38 nA (RAMP) and 9.5 nA (SLOW), in weak
inversion, where a plate's sink and the diode that mirrors into it mismatch by several percent;
the slowest selected plate of a sample then still falls when its s4 closes, by 30 to 135 mV at the
start-up period's s4, which kicks X, leaves the start-up level millivolts low and moves settling
past 150 us; in the steady periods the slowest plate is still in its tail over the residual's
window. At fast_hot the ramp is fast and the OTA's answer slow, so X's dip at the ramp's start
lies at the row's edge in the nominal run and past it in one sample.
