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

## With the ramp reference and the 17-clock sample window (commit 5fb62ba)

The same command on commit 5fb62ba, with the ramp reference flat over temperature, the steady
sample window of 17 clocks and the ramp of 18 (notes "A ramp current flat in temperature leaves
the cold corner slow" and "Code-15 error and residual at slow_cold"):

| run | err_mv | residual (signed) | bp_at_s4_mv | settle_us | startup_err_mv | x_min_v | idd_ua | trim |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 2.19 | -0.265 | 0.93 | 131.75 | 0.48 | -0.0818 | 3.54 | 16 |
| slow_cold, sample 1 | 2.91 | -0.059 | 0.50 | 128.55 | 0.21 | -0.0746 | 3.70 | 16 |
| sample 2 | 0.80 | +0.004 | 1.02 | 131.05 | 0.14 | -0.0742 | 3.50 | 14 |
| sample 3 | 6.92 | -0.353 | 1.62 | 133.16 | 0.01 | -0.0710 | 3.36 | 12 |
| sample 4 | 0.62 | -0.048 | 1.32 | 131.75 | 0.45 | -0.0768 | 3.51 | 11 |
| sample 5 | 1.78 | -0.054 | 1.03 | 133.16 | 0.87 | -0.0988 | 3.37 | 17 |
| sample 6 | 4.03 | -0.141 | 1.44 | 134.15 | 1.09 | -0.0854 | 3.43 | 18 |
| sample 7 | 6.75 | -0.363 | 2.44 | 138.36 | 2.41 | -0.0802 | 3.40 | 22 |
| sample 8 | 3.45 | +0.109 | 0.84 | 130.16 | 0.15 | -0.0777 | 3.62 | 14 |
| fast_hot | 2.54 | -0.176 | 0.09 | 109.75 | 0.89 | -0.0801 | 6.61 | 16 |
| fast_hot, sample 1 | 3.31 | -0.068 | 0.07 | 108.45 | 0.89 | -0.0800 | 6.82 | 16 |
| sample 2 | 0.99 | -0.121 | 0.10 | 109.50 | 0.51 | -0.0754 | 6.56 | 15 |
| sample 3 | 6.18 | +0.039 | 0.10 | 109.15 | 0.10 | -0.0722 | 6.33 | 13 |
| sample 4 | 0.23 | -0.020 | 0.10 | 108.35 | 0.08 | -0.0768 | 6.56 | 13 |
| sample 5 | 2.83 | -0.096 | 0.08 | 110.55 | 0.99 | -0.0869 | 6.42 | 17 |
| sample 6 | 3.73 | +0.227 | 0.09 | 110.25 | 1.00 | -0.0820 | 6.44 | 17 |
| sample 7 | 5.97 | +0.418 | 0.11 | 113.25 | 1.28 | -0.0784 | 6.42 | 19 |
| sample 8 | 2.86 | -0.024 | 0.10 | 108.65 | 0.66 | -0.0783 | 6.71 | 15 |

The residual now holds its 0.5 mV in every sample at both corners (worst -0.363 mV at slow_cold,
+0.418 mV at fast_hot), bp_at_s4 its 7 mV target (worst 2.44 mV), x_min its -0.1 V (worst -0.0988 V
in sample 5 at slow_cold, a thin margin), settle its 150 us (worst 138.36 us), and the code-15
error stays under 7 mV. Missed at these corners: startup_err in sample 7 at slow_cold (2.41 mV
against 2), where the start-up level sits above the steady one; settle's 125 us target in every
sample at slow_cold; the current's 5 uA at fast_hot in every sample (6.33 to 6.82 uA).
