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

## With the two-clock refresh and the noise bench's kick run

**Before:** the design review measured `bash .ci/run` on a clean clone of 0a9c876 at 26.6 minutes
on 8 cores and 188 core-minutes of CPU (user and system, `/usr/bin/time -v`). The same commit on
this machine took 37.1 minutes and 237.9 core-minutes, a run that shared the cores with about 90
process-minutes of other simulation during its first 15 minutes; run again alone, it took 28.3
minutes and 203.2 core-minutes (12102.1 s user, 90.4 s system), SIGNOFF PASS for both
configurations.

**What was added:** the noise bench's kick run, the whole circuit at code 15 to 414 us at each
corner (about 5-6 core-minutes a corner), and the two-clock refresh, whose slower approach of the
held level would have needed about ten more periods a run to read a settled V_REF.

**Economies, in the runs:**

- The settled level is extrapolated from the last three refresh reads (note "Settled V_REF from
  the refreshes' geometric approach") instead of waited for, so the records keep their length.
- Each run ends 0.5 us after its last read: 264 us for the top benches, tc and the model's
  transistor run (266 before), 377 us for the code steps (380), 414 us for the kick run.
- signoff starts the runs in the order of the rows that first use them, the specification's rows
  first; the code-step rows now lead the project's own, so that its longest runs start before its
  short ones (in the earlier run they started last, at 28 minutes of 34).
- The drawn core's configuration runs beside the whole reference's (Makefile, target signoff), so
  that its short runs fill the cores that the first whole-circuit runs leave.
- tc runs two temperatures at a time instead of five: with the three corners' commands beside the
  other benches, five only shared the cores. A tc run cost 3.99 and 3.34 core-minutes on average
  in two runs with five at a time, against 3.39 and 3.15 for a top run of the same length in the
  same runs; with two at a time 3.29 against 3.30.

**Tried and left out** (each a top15 run, `signoff sim signoff/pavsc.toml top15 --samples 0`):
clock edges of 100 ns instead of 5 ns (212 s against 221 s at typical, about 6%, for the same
figures; not taken, because the controller's edges would then fall wherever ngspice's steps land
within the ramp); a 10 ns clock pulse each microsecond (about 12% fewer time points in a 40 us run,
but at slow_cold the co-simulation missed clock edges and the run lost its refreshes); the
controller's outputs with 10 ns edges instead of 3 ns (219 s against 221 s; idd moved from 4.733
to 4.798 uA); a clock from an XSPICE oscillator (d_osc) in the digital domain (d_cosim lost step,
"XSPICE time is behind vtime", at clock edges throughout the run). A 40 us profile run spends 80%
of its time loading the devices' models, with 3.2 Newton iterations a time point and 20% of the
time points rejected; the time points themselves are set by the clock's edges (32 a microsecond
where nothing else moves) and by the responses to the controller's outputs.

**After:** `bash .ci/run` on a clean clone of 42732f4 took 27.2 minutes on 8 cores and 199.0
core-minutes (11857.5 s user, 83.2 s system), SIGNOFF PASS for both configurations. Of these, the
benches' own processes (read from /proc every 2 s) took: tc 49.3, top15 37.9, top0 34.7, noise
16.2 (the kick runs most of it), model 16.2, code_step_up 13.0, code_step_down 11.6, ota_loop 5.0
and 5.6 in the drawn core's configuration, the flow about 2.6, and every other bench 1.0 or less.
Two earlier clean-clone runs on the way: 5c4a0ba (kick run, runs ending at their reads, the
code-step rows first) 31.1 minutes and 221.5 core-minutes; 995537f (the configurations side by
side) 26.4 minutes and 196.8 core-minutes. The figures of 995537f and 42732f4 are equal; the CPU
time of equal work moved by a few percent from run to run on this machine.

**What is left:** every whole-circuit run costs 3 to 4 core-minutes for 264 us (about 17,000 time
points), and five of them at each corner (top15, tc at the corner's temperature, the model's
transistor run, the kick run and code_step_down) repeat the same enable and start-up at code 15,
because each bench must measure in its own run. A start-up period shorter than 156 clocks after
enable would shorten every one of them.

## Trapezoidal integration for the whole-circuit runs

**Seen:** the clean-clone sign-off of 3c19eb4 took 29.1 minutes on 8 cores and 213.3 core-minutes
(12706.3 s user, 89.6 s system), past the 200 core-minutes that CI may use, for the same work that
took 197.8 core-minutes at 06f9f11.

**Cause:** the whole-circuit runs take about 85% of the CPU, and every one integrates with gear
(the [spice] options), which rejects about a fifth of its time points at the clock's and the
switches' edges. A 40 us profile run took 39.3 s with gear and 31.8 s with trap, with 2,643
accepted and 579 rejected points against 3,195 and 787. Looser abstol and vntol gave 6% and were
not taken, because the settled-level reads resolve 5 uV.

**Change:** bench/top.inc, which every whole-circuit run includes, sets method=trap beside KLU. The
block benches and every .noise deck keep gear.

**Check:** top15 with each method, the decks of the same commit, two at a time on a quiet machine
(`ngspice -b` under `/usr/bin/time` in copies of the run folders):

| top15 | gear: CPU | trap: CPU | gear: time points | trap: time points |
|---|---|---|---|---|
| typical | 217.3 s | 187.8 s | 17,308 | 14,777 |
| slow_cold | 226.6 s | 184.6 s | 17,691 | 14,976 |

The figures of `signoff sim signoff/pavsc.toml top15 --corner typical,slow_cold,fast_hot
--samples 0` with trap against the sign-off of 3c19eb4 with gear (whole circuit, the core's five
cells extracted):

| figure | typical: gear, trap | slow_cold: gear, trap | fast_hot: gear, trap |
|---|---|---|---|
| err_mv | 0.6290, 0.6287 | 4.6538, 4.6513 | 2.5943, 2.5913 |
| vref_v | 2.41149, 2.4115 | 2.41275, 2.4127 | 2.39897, 2.399 |
| idd_ua | 4.7327, 4.7334 | 3.4528, 3.4538 | 6.4979, 6.4988 |
| x_min_v | -0.07689, -0.07702 | -0.06938, -0.06932 | -0.09784, -0.09793 |
| residual_mv | 0.2794, 0.2794 | 0.3534, 0.3545 | 0.1759, 0.1759 |
| settle_us | 120.45, 120.45 | 139.95, 139.95 | 105.95, 105.95 |
| startup_err_mv | 0.116, 0.115 | 0.047, 0.043 | 1.056, 1.056 |
| bp_at_s4_mv | 0.0912, 0.0912 | 9.5575, 9.5583 | 0.0776, 0.0776 |

Every figure moved by less than its row's resolution; the trim codes are the same.

**Result:** `bash .ci/run` on a clean clone of 4084784 (trap, and the ramp reference, the ramp_time
bench and the new rows) took 30.9 minutes on 8 cores and 224.3 core-minutes (13360.0 s user, 99.6 s
system), SIGNOFF PASS for both configurations, past both budgets. The whole-circuit runs held 14%
fewer time points than at 3c19eb4 (top15 at typical 14,897 against 17,308), but every bench took
more CPU than in the run of 42732f4, the unchanged ones too: ota_loop 6.4 and 6.8 against 5.0 and
5.6 core-minutes, cal_decision 0.9 against 0.5, ota_offset 1.4 against 1.0, the flow's OpenROAD
1.8 against 1.1. Under CI's load the machine did 20 to 60% less work per CPU second than in the
run of 42732f4; a gear top15 deck that took 217.3 s at 03:30 took 228.8 s at 05:00, each beside
about six other runs. The budgets are kept on such a machine only with more room than this spread: the
next economies are the model bench's own ota_loop run (six loops for the two it reads, about 2
core-minutes a corner) and the ramp_time bench's step (5 ns, now 20 ns, about 2.5 core-minutes).

A second clean-clone run, of f680394 (the droop bench at a 10 ns step, ramp_time at 20 ns, figures
otherwise equal to those of 4084784), took 34.5 minutes and 251.5 core-minutes (14983.8 s user,
107.2 s system) an hour later, SIGNOFF PASS for both: tc 61.4, top15 42.8, top0 42.6, model 22.4,
noise 20.5, code_step_down 16.0, code_step_up 15.9 core-minutes, ota_loop 6.4 and 7.3, the flow
4.0, ramp_time 2.1, droop 1.0. Its unchanged benches took another 5 to 20% more CPU than those of
4084784 had; the two figures of the budget are not kept in either run.

A third run, of 45dcbfd (the datasheet of f680394 added, no source changed), took 31.5 minutes and
231.2 core-minutes (13776.7 s user, 97.7 s system), SIGNOFF PASS for both: tc 55.2, top15 42.4,
top0 39.1, model 19.3, noise 19.2, code_step_down 14.3, code_step_up 13.3, ota_loop 6.8 in the
drawn core's configuration.

## The cold crossing's configuration, and one thread a whole-circuit run

**Seen:** a clean-clone run of 70bdc77, which adds signoff/pavsc_crossing.toml (bg_start at two
corners with 8 samples each, top15 nominal and 3 samples) beside the other two configurations,
took 49.8 minutes on 8 cores and 364.7 core-minutes (21759.3 s user, 120.1 s system), SIGNOFF PASS
for all three. By bench, read from /proc every 2 s: tc 72.3, top15 69.7, top0 67.9, noise 27.3,
model 23.7, code_step_up 21.4, code_step_down 21.3, the crossing's top15 19.7, ota_loop 7.7 and
10.4 in the drawn core's configuration, the flow 5.3 core-minutes.

**Cause:** the decks that signoff runs itself (top15, top0, the code steps, droop) never set
ngspice's threads, and each ran two: a top15 deck at typical alone on the machine took 422.8 s of
CPU in 214.3 s with two threads and 365.0 s in 367.4 s with one, for the same 14,833 accepted time
points. The commands (tc, model, noise) already ran one thread each. Every unchanged bench also took
more CPU than in the run of 45dcbfd (ota_loop 10.4 against 6.8 core-minutes in the drawn core's
configuration, the flow 5.3 against about 4). The new bandgap is not the cause: the same deck with
the earlier bandgap took 417.0 s with 14,897 accepted and 2,616 rejected points, against 422.8 s,
14,833 and 2,598.

**Change:** top_run.inc, code_step.inc and droop.sp set one thread, as every other bench does.

**Result:** the clean-clone run of 159d6f6 (one thread; sources otherwise those of 70bdc77, the same
figures in every row) took 53.8 minutes and 393.4 core-minutes (23469.6 s user, 136.5 s system),
SIGNOFF PASS for all three. The one-thread decks took as much CPU as with two threads under CI's
load (top15 70.4, top0 66.8, the crossing's top15 20.1, the code steps 20.1 and 21.1 core-minutes),
while the larger benches that did not change took 18 to 60% more than in the run of 70bdc77 an hour
earlier (tc 87.1 against 72.3, noise 32.3 against 27.3, model 28.9 against 23.7, ota_loop 12.3
against 7.7). Neither run keeps CI's 30 minutes or 200 core-minutes; the one thread brought no
measurable economy on this machine, and the next economies are those listed above.
