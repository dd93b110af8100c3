# Programming error and settling at slow_cold (ss, 3.0 V, -40 C)

Rows: prog_err_code15 (12 mV), settle_code15 (150 us). Runs: signoff sim, top15, slow_cold.

**First run** (steady ramp 11 clocks, buffer tail 2.5u/8u): err_mv = 37.0, settle_us = 230,
x_min_v = -0.23 V. Two causes were read from the waveforms:
- the buffer slews C_S (8 pF) from 0 V at its tail current, 0.89 uA at -40 C: V(VB) reached
  1.2 V only at the last clock of the 16-clock sample window;
- the ramp sink runs at 0.7x its typical current at -40 C (its bias is PTAT), so the selected
  plates were still falling when s4 closed, and OUT was still rising when s3 closed.

**Attempt 1:** buffer tail 3.75u/8u (1.5x), steady ramp 15 clocks (17-31, s4 at 32, refresh
33-38, sleep from 40), start-up ramp 48 clocks and hold to clock 61. Result: err_mv = 16.8,
settle_us = 231, x_min_v = -0.19 V, idd 3.3 uA. V(VB) now settles by clock 12, and the steady
OUT reaches 2.405 V before s3 closes; V_REF ends 12 mV below 2 x V_BG at the end of amplify and
the start-up period leaves V_REF 40-60 mV low (the OTA at BOOST does not keep up with C_L at
-40 C, X sits at -0.06 V through the ramp), which the 6-clock refreshes close only slowly.

**Still open:** the 12 mV of steady error at slow_cold is not yet traced (candidates: s2's charge
injection at -40 C, the OTA's residual at the cold trim step of 0.4 mV); the start-up period needs
more BOOST current or a slower start-up ramp. Both rows stay in signoff/pending with these figures.

**Attempt 2** (the repairs of the design review's G1-G4, G6; runs: signoff sim, top15 and top0,
typical, slow_cold, fast_hot, schematic with the array and switches extracted). Causes, as the
review traced them and the runs here confirmed:
- the start-up period ended with X still at -16 mV and BOOST released on the same clock as s3, so
  V_REF left it 40-60 mV low, and each refresh closed only about half of that: every slow_cold
  figure was read on a moving V_REF;
- the ramp sink is PTAT (0.7x at -40 C): the plates were still falling when s4 closed, in the
  start-up period and in each steady amplify; at X the residual read -1.1 mV at the last clock;
- the calibration read OUT from a 0 V reset against the comparator's trip point and landed a step
  low, and a fixed error came from C_A reset with the OTA on (notes "Calibration: a decision that
  reads small offsets both ways, and a search that rounds" and "A fixed error from C_A reset with
  the OTA on").

Changes: the start-up ramp runs 62 clocks, s4 closes at 64, BOOST stays on to 75 while OUT
catches up with C_L, and s3 stays closed 16 more clocks at normal bias (93 clocks in all); the
steady freeze is at clock 15, s6 closes at 16 and the ramp runs 17-36, s4 at 37, refresh 38-40;
the top benches run until two steady refreshes agree. Steps on the way: a ramp unit 5% weaker
(47.6 nA) brought x_min at fast_hot from -0.1004 to -0.093 V but left the plates 16 mV high at
slow_cold; starting the ramp a clock after s6 closes (the OTA out of its low rail first) gave the
same x_min at the full 50 nA, which is kept.

Result at slow_cold, code 15 (top15, one run): err_mv 4.4, settle_us 139, startup_err_mv 0.17,
vref_step_mv 0.06, residual_mv 0.34, bp_at_s4_mv 7.3, x_min_v -0.059. The three rows of attempt 1
are met at this corner; the clean-clone run of the whole sign-off gives the figures of record
(datasheet, Electrical characteristics).
