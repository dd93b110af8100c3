# Sign-off time of the whole-circuit runs

The sign-off's time is set by the CPU that its whole-circuit transient runs need: top15 and top0
at three corners and over eight mismatch samples, code_step_up and code_step_down, tc (five
temperatures at each corner), and the model bench's run at code 15. The clean-clone sign-off of
the design before the model took 47.9 minutes on 8 cores and about 330 CPU-minutes.

Runs: `signoff sim signoff/pavsc.toml top15 --corner C --samples 0 -j 1`, one at a time beside
other work, on the design that this note came with.

| top15 run | typical: wall time | typical: err_mv, idd_ua | slow_cold: wall time | slow_cold: err_mv, settle_us |
|---|---|---|---|---|
| print step 10 ns, default solver (before) | 5 min 44 s | 0.6709, 4.9110 | 9 min 58 s | 4.3319, 139.31 |
| print step 100 ns | 3 min 23 s | 0.6738, 4.9105 | 5 min 57 s | 4.3310, 139.40 |
| print step 250 ns | 3 min 27 s | 0.6733, 4.9105 | | |
| print step 500 ns | 3 min 20 s | 0.6731, 4.9105 | | |
| print step 100 ns and KLU | 2 min 46 s | 0.6739, 4.9105 | 2 min 35 s | 4.4028, 139.31 |

(idd_ua as pavsc.top now computes it, from the same tables; see the note "Average supply current:
a grid average that missed the current spikes".)

**Cause of the time:** ngspice takes a transient's print step as its largest time step too. With
10 ns, each 266 us run held at least 26,600 points, most of them in sleeps where nothing moves.
Past 100 ns there is no more to gain: the clock's and the switches' edges set the points.

**Change:** the whole-circuit runs (bench/top_run.inc, bench/code_step.inc, the tc bench) print
at 100 ns, and bench/top.inc, which every whole-circuit run includes, sets KLU. The figures agree
within 0.1 mV (err_mv at slow_cold moved by 0.07 mV with KLU, inside the runs' own tolerance,
reltol 1e-4 of 2.4 V), the trim and the settling time are unchanged. KLU is never used for .noise
(the noise bench has its own decks).

**Result:** `bash .ci/run` on a clean clone with 8 cores took 21.9 minutes at commit 89ec17b
(144 CPU-minutes of user time; the model bench and the controller's flow new in it) and 24.7
minutes at commit cc7433a (173 CPU-minutes), where the bias and the ramp sink are drawn and every
whole-circuit run simulates their extracted netlists too. Both runs ended SIGNOFF PASS for
signoff/pavsc.toml.
