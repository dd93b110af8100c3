# Code-15 error and residual at slow_cold: the buffer's slew and the ramp's tail

**Seen:** top15 at slow_cold reads an error of 4.65 mV at code 15 against 0.63 mV at typical, and
the design review could account for only about 2.1 mV of it (I5). The residual row reads -0.35 mV
there against +0.28 mV at typical, and it reached -0.77 mV in 2 of 14 mismatch samples of another
seed (K5).

**Reading of the records:** the clean-clone sign-off of 3c19eb4 (whole circuit; the core's five
cells extracted, bandgap, buffer and shifters schematic) saves V(VB), V(VBG), V(X) and the plates.
At the last steady freeze of top15, slow_cold, V(VB) - V(VBG) is -1.51 mV, and it is still moving
0.8 mV in the last 0.5 us: the buffer slews the 8 pF of C_S at code 15 from VSS at a tail current
that mirrors the bandgap's PTAT current, and at -40 C it needs about 12 of the 14 clocks that s1
is closed. At the start-up period's freeze, where the bandgap has been on through calibration, the
same difference is -0.41 mV, the buffer's static offset. At typical and fast_hot both freezes read
-0.38 and -0.49 mV. Split at the last refresh read (V_REF - 2 V_BG, mV):

| corner | error | 2 x (VB - VBG) at freeze | 3.05 x V(X) at refresh end | rest |
|---|---|---|---|---|
| typical | -0.75 | -0.75 | +0.66 | -0.65 |
| slow_cold | -4.69 | -3.02 | -0.86 | -0.81 |
| fast_hot | -3.23 | -0.97 | -1.17 | -1.09 |

3.05 is (C_A + C_S + C_X)/C_A at code 15. The rest, 0.65 to 1.09 mV at every corner, is common
to the corners and is not the cold one.

V(X) over the last clock before s4 closes (the residual row's window) at slow_cold is still
falling toward its end: -0.89, -0.44 and -0.35 mV at 2, 1 and 0.5 us before s4, with the selected
plates 0.47, 0.16 and 0.09 mV above VSS. At typical and fast_hot the plates are at VSS 5 us before
s4 and V(X) is flat.

**Diagnostic runs** (`signoff sim signoff/pavsc.toml top15 --corner slow_cold --samples 0`, gear,
on copies of 3c19eb4 whose controller was changed as below, kept out of git):

| run | steady period | err_mv | residual_mv | idd_ua (slow_cold) |
|---|---|---|---|---|
| as built | s1 1-15, freeze 15, ramp 17-36, s4 37, refresh 38-39 | 4.654 | -0.353 | 3.453 |
| sample +4 clocks | s1 1-19, freeze 19, ramp 21-40, s4 41, refresh 42-43 | 1.977 | -0.356 | 3.719 |
| ramp +4 clocks | s1 1-15, freeze 15, ramp 17-40, s4 41, refresh 42-43 | 4.647 | -0.212 | 3.717 |

**Cause:** 2.68 mV of the code-15 error at slow_cold is the buffer still slewing at the freeze; four
more clocks of sampling remove it. The residual row at slow_cold reads the ramp's tail, the PTAT
sink still discharging the plates at -40 C, not a calibration residual; a longer ramp halves it and
leaves V_REF unchanged, because the OTA finishes the transfer after s4 closes and before s3 opens.

**Budget until the fix:** at slow_cold and code 15 the error holds -0.8 mV of buffer offset, -2.2 to
-2.7 mV of buffer settling, -0.9 mV of X at the refresh's end and about -0.8 mV common to every
corner. Both cold parts cost current to fix by clock counts (0.27 uA at slow_cold for four clocks,
about 0.33 uA at typical), against the 4.0 uA target. They belong to two later changes: the matched
buffer (design review K1) must settle VB to 0.1 mV by the freeze at slow_cold with C_S at 8 pF, and
the ramp freed from temperature (L3) must bring the plates to VSS before the residual's window at
every corner.

**Fix:** the steady sample window is 17 clocks (s1 1-17, s6 open 14-17, the OTA on at 15, s5 open at
16, the freeze at 17), paid for by the ramp, which runs 19-36 (18 clocks) on the ramp reference's
flat current (note "A ramp current flat in temperature leaves the cold corner slow", attempt 2); s4,
the refresh and the sleep keep their clocks. `signoff sim signoff/pavsc.toml top15 top0 model
--samples 0 -j 8` on commit 5fb62ba (whole circuit, trap):

| top15 | err_mv | startup_err_mv | residual (signed) | model err_mv | idd_ua |
|---|---|---|---|---|---|
| typical | 0.610 (was 0.629) | 0.128 | +0.279 | 0.339 | 4.839 (was 4.733) |
| slow_cold | 2.190 (was 4.654) | 0.482 | -0.265 (was -0.354) | 1.532 (was 1.957) | 3.544 |
| fast_hot | 2.538 (was 2.594) | 0.892 | -0.176 | 0.556 | 6.613 |

The steady freeze at slow_cold now sees V(VB) settled, and the start-up and steady levels agree
(startup_err 0.48 mV, where the ramp reference alone, with the 15-clock window, left 1.71 mV: the
start-up, sampled after calibration with the bandgap long awake, landed where the steady periods
would have without the settling error).
