# Crossings: each block's shortest bench at the crossed corners

The specification ("The check") asks, before the corners count as closed, for each block's shortest
bench once, outside CI, at the crossings that its ranges allow. The locked corners pair slow MOS with
cold and 3.0 V, and fast MOS with hot and 3.6 V, with the passives on the MOS's side; the crossings
break those pairs.

## What was run

- Command: `make crossings`, which builds `all` and runs
  `signoff run -j 2 crossings/pavsc_crossings.toml` into build/crossings.log.
- Date 2026-12-23, 03:16 UTC; commit ca26a8e (branch cross); signoff 1.6c.
- Cells: every leaf cell from its xschem schematic, except pavsc_caparray and pavsc_switches,
  simulated from their drawn layout, extracted (C only), as in signoff/pavsc.toml. No mismatch samples.
- Time: 85 s for all nine benches at four corners on two cores (1 min 27 s with the build). The
  droop bench takes 6 to 11 s a corner: it is the whole macro in its sleep state, every block off.
- Verdict line: `SIGNOFF PASS pavsc_crossings: 2 passed`. Two figures behind it are not sound
  (droop at ss_mos_bcs_passives, and the printed operating point of bg_loop at ff_mos_wcs_passives):
  see "Findings".

| corner | MOS | VDD | temp | res, cap, hbt | VDDL |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ff_hot_3v0 | ff | 3.0 V | 105 C | bcs | 1.32 V |
| ff_mos_wcs_passives | ff | 3.3 V | 27 C | wcs | 1.32 V |
| ss_mos_bcs_passives | ss | 3.3 V | 27 C | bcs | 1.08 V |

## Judged rows

Limits copied from the row that judges each figure in signoff/pavsc.limits.toml (locked) or
signoff/pavsc.toml (the project's); all from the schematic, apart from the two drawn cells.

| row (bench.figure) | limit | ss_cold_3v6 | ff_hot_3v0 | ff_mos_wcs_passives | ss_mos_bcs_passives | status |
|---|---|---|---|---|---|---|
| bandgap_stability (bg_loop.pm_deg) | >= 60 deg | 86.46 | 83.42 | 86.02 (1) | 84.33 | met |
| bandgap_startup (bg_start.wake_us) | <= 20 us | 10.02 | 4.30 | 13.92 | 4.54 | met |
| vce_max (bg_start.vce_max_v) | <= 1.5 V | 1.150 | 0.831 | 0.964 | 1.024 | met |
| buffer_stability (buf_loop.pm_deg) | >= 60 deg | 87.42 | 86.60 | 87.31 | 87.02 | met |
| ota_stability (ota_loop.pm_deg) | >= 60 deg | 81.88 | 80.84 | 82.37 | 80.72 | met |
| ota_offset_in_range (ota_offset.ota_offset_abs_mv) | <= 7.5 mV | 0.115 | 0.303 | 0.190 | 0.229 | met |
| cal_decision_pos (cal_decision.cmp_pos_frac) | >= 0.9 VDDL | 1.000 | 1.000 | 1.000 | 1.000 | met |
| cal_decision_neg (cal_decision.cmp_neg_frac) | <= 0.1 VDDL | 2.4e-11 | 2.4e-7 | 3.3e-9 | 1.8e-10 | met |
| bias_startup (bias_start.wake_us) | <= 5 us | 0.775 | 0.738 | 0.799 | 0.697 | met |
| droop (droop.droop_uv) | <= 500 uV | 0 | 3 | 26 | 0.23 (2) | met; not had at ss_mos_bcs_passives (2) |
| lvldn_ok (lvl.lvldn_ok) | >= 1 | 1 | 1 | 1 | 1 | met |

(1) The figure stands; the bench's printed operating point is wrong at this corner (finding 2).
(2) Not a droop figure: V_REF was 0.017 V, not 2.4 V, through the run (finding 1). signoff counted
it as met; it is written here as not had from the bench. A run by hand with the operating point
forced to converge gave 0 uV (below the deck's resolution), with V_REF held at 2.400000 V.

## Every other figure the benches print (not judged)

| figure | ss_cold_3v6 | ff_hot_3v0 | ff_mos_wcs_passives | ss_mos_bcs_passives |
|---|---|---|---|---|
| bg_loop.vbg_op_v (V) | 1.209 | 1.200 | 0.525 (finding 2) | 1.202 |
| bg_loop.ugf_khz | 278.9 | 391.2 | 274.6 | 402.7 |
| bg_loop.a0_db | 63.2 | 53.1 | 59.2 | 57.8 |
| bg_start.wake1_us / wake2_us | 9.04 / 10.02 | 4.30 / 4.01 | 8.48 / 13.92 | 4.54 / 3.85 |
| bg_start.vce_q1_v / vce_q2_v | 1.039 / 1.150 | 0.831 / 0.733 | 0.951 / 0.964 | 1.024 / 0.945 |
| bg_start.vbg_v (V) | 1.2091 | 1.2000 | 1.2132 | 1.2016 |
| bg_start.vb_settle_us | 17.42 | 7.78 | 19.10 | 8.36 |
| bg_start.vb_err_mv | -1.52 | -0.47 | -7.89 (finding 3) | -0.27 |
| bg_start.idd_on_ua | 3.32 | 6.20 | 4.01 | 5.05 |
| bg_start.idd_off_na | 0.00022 | 0.092 | 0.015 | 0.00024 |
| buf_loop.offset_mv | -0.279 | -0.463 | -0.463 | -0.268 |
| buf_loop.pm_2p_deg / pm_8p_deg | 87.42 / 90.22 | 86.60 / 91.16 | 87.31 / 90.52 | 87.02 / 90.76 |
| buf_loop.ugf_2p_khz / ugf_8p_khz | 620 / 160 | 868 / 225 | 644 / 167 | 855 / 221 |
| buf_loop.a0_db | 60.1 | 56.4 | 58.4 | 58.4 |
| ota_loop.pm_0a / pm_15a | 81.88 / 87.57 | 80.84 / 87.22 | 82.37 / 87.72 | 80.72 / 87.19 |
| ota_loop.pm_0r / pm_15r | 109.0 / 99.4 | 107.6 / 98.7 | 108.9 / 99.3 | 107.5 / 98.7 |
| ota_loop.pm_0b / pm_15b | 147.7 / 115.1 | 142.4 / 113.5 | 149.3 / 115.6 | 141.3 / 113.1 |
| ota_loop.a0_db (worst of 0.6 and 2.4 V) | 83.0 | 83.3 | 82.4 | 83.0 |
| ota_loop.a0_boost_db | 77.5 | 76.2 | 76.6 | 76.9 |
| ota_offset.out_v (V) | 1.200 | 1.200 | 1.200 | 1.200 |
| ota_offset.ota_offset_mv | 0.115 | 0.303 | 0.190 | 0.229 |
| ota_offset.lsb_mv | -0.405 | -0.657 | -0.499 | -0.537 |
| ota_offset.cal_shift_lsb | 0.365 | 0.387 | 0.377 | 0.379 |
| cal_decision.vm_v (V) | 0.553 | 0.780 | 0.732 | 0.564 |
| cal_decision.null_mv | -0.097 | -0.155 | -0.097 | -0.211 |
| cal_decision.out_pos_v / out_neg_v (V) | 0.700 / 0.376 | 0.855 / 0.467 | 0.819 / 0.524 | 0.755 / 0.356 |
| bias_start.ibias_ua | 0.645 | 1.196 | 0.787 | 0.988 |
| bias_start.ioff_na | 3.3e-5 | 0.258 | 0.132 | 2.0e-4 |
| bias_start.iota_ua | 2.30 | 4.41 | 2.87 | 3.58 |
| bias_start.iota_off_na | 2.6e-5 | 0.271 | 0.225 | 2.3e-4 |
| droop: V(VREF) at 1 us, from the log (V) | 2.400000 | 2.400000 | 2.399999 | 0.016956 |
| lvl.lvlup_delay_ns | 5.61 | 5.11 | 4.22 | 6.00 |
| lvl.lvlup_idd_na | 2.1e-5 | 0.457 | 0.018 | 2.1e-4 |
| lvl.lvldn_idd_na | 0.0012 | 13.6 | 0.98 | 0.075 |

## Findings

No block stopped working and no row was missed at a crossing. Three things the run shows:

1. **droop at ss_mos_bcs_passives: no figure from the bench.** The operating point failed (dynamic
   gmin, true gmin and source stepping each failed) and ngspice's transient operating point took
   over; it does not keep `.ic v(vref)=2.4`, so V_REF sat at 0.016956 V from start to end and the
   printed 0.23 uV is the drift of an empty C_L. The deck judges only the difference, so signoff
   passed it. Cause: the bench, whose start is not checked; the same sleep-state circuit converged
   at the other three crossings (at ff_mos_wcs_passives only by source stepping). By hand, on a copy
   of signoff's run deck for that corner: with `reltol=1e-3` the operating point converged and
   V_REF held 2.400000 V; with its node voltages given as `.nodeset` and the deck's own
   `reltol=1e-4`, the operating point converged by true gmin stepping and the transient gave
   V_REF 2.400000000000 V at 1 us and at 51 us (difference 0, below 1e-12 V). Without the nodesets,
   `gminsteps=200 srcsteps=200` and `itl1=1000 gminsteps=100` failed the same way, and `uic` is
   no way out (C_L's MIM units start from their internal nodes at 0 V). Not fixed here: the droop
   deck would need to print V(VREF) at 1 us under a row (or fail when it is not 2.4 V) for such a
   start to show as a failure.
2. **bg_loop at ff_mos_wcs_passives: wrong printed operating point, sound margin.** The deck's first
   `op` failed every homotopy and its transient fallback settled at V_BG = 0.525 V, which the
   bench prints as vbg_op_v (ngspice also warned "The temperature limiting function received
   NaN"). The `.ac` computes its own operating point, which converged by dynamic gmin stepping; a
   run by hand with `.nodeset` at V_BG = 1.21 V converged at V_BG = 1.21324 V and gave the same
   pm_deg 86.0209, ugf 274.597 kHz and a0 59.1921 dB to every digit, so the margin is that of the
   working bandgap. The bandgap starts at this corner in bg_start (V_BG 1.2132 V).
   bias_start at the same corner also fell back to the transient operating point; its figures come
   from a transient from EN low (off current 0.13 nA, bias 0.787 uA) and are consistent.
3. **Buffer settling at ff_mos_wcs_passives (not judged).** bg_start's vb_err_mv, V(VB) - V(VBG)
   16 us after the second enable, is -7.89 mV there (vb_settle_us 19.1, to 0.3 mV) and -1.52 mV
   at ss_cold_3v6, against -0.36, -0.44 and -0.47 mV at typical, slow_cold and fast_hot
   (`signoff sim signoff/pavsc.toml bg_start --corner typical,slow_cold,fast_hot --samples 0`).
   No row judges it. Sampled into C_S at code 15 it would be twice that at V_REF, so the whole
   circuit was run at those two crossings: bench top15 (deck and post script of
   signoff/pavsc.toml) with the corners of crossings/pavsc_crossings.toml, one run each,
   `signoff sim ... top15 --samples 0 -j 2` (8 min for both), from a configuration that was not
   kept:

   | top15 figure | limit (row) | ff_mos_wcs_passives | ss_cold_3v6 |
   |---|---|---|---|
   | err_mv | <= 12 (prog_err_code15) | 2.26 | 0.40 |
   | vref_v | 2.34 to 2.46 (main_corners) | 2.4287 | 2.4186 |
   | settle_us | <= 150 (settle_code15) | 129.7 | 138.1 |
   | vref_step_mv, startup_err_mv | <= 1, <= 2 | 0.073, 0.18 | 0.34, 0.84 |
   | residual_mv, x_min_v, bp_at_s4_mv | <= 0.5, >= -0.1, <= 10 | 0.25, -0.069, 1.06 | 0.22, -0.057, 9.52 |
   | idd_ua, trim | (typical only) | 4.36, 15 | 3.53, 15 |

   All met: the whole-circuit error stays at 2.26 mV at ff_mos_wcs_passives (the controller opens
   s1 at clock 17 of the wake, a clock after the bench's 16 us read; the run does not separate the
   buffer's share of the error). bp_at_s4_mv at ss_cold_3v6 (9.52 of 10 mV) is
   the closest of these to its limit. Code 0, the mismatch run and the passive crossing at
   ss_mos_bcs_passives were not run on the whole circuit.

The droop at ff_mos_wcs_passives (26 uV) exceeds that at ff_hot_3v0 (3 uV) though it is cooler;
the run does not show why (both are far inside 500 uV).

## Second run, after the repairs (the design as it stands)

`make crossings` on 2026-12-23, on the design of commit b11c431 (the OTA, the capacitor array and the switches
extracted from their layouts; the droop bench now powers up from zero and precharges C_L through
a bench PMOS, and prints V_REF at its start under the row droop_start, which would have shown
finding 1 above as a miss). Verdict SIGNOFF PASS, 12 of 12 rows met, 414 s on two cores.
signoff's table of that run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the bandgap's amplifier loop (locked row bandgap_stability) | at least 60 | 83.422 | deg | ff_hot_3v0 | 83.422 | 86.455 | met on the schematic |
| bandgap wake-up to V_BG within 0.5 mV, worst of two wakes (locked row bandgap_startup) | at most 20 | 13.924 | us | ff_mos_wcs_passives | 4.3043 | 13.924 | met on the schematic |
| largest collector-emitter voltage of the bandgap's HBTs (project row vce_max) | at most 1.5 | 1.1503 | V | ss_cold_3v6 | 0.83137 | 1.1503 | met on the schematic |
| phase margin of the buffer driving C_S, worst of codes 0 and 15 (locked row buffer_stability) | at least 60 | 86.595 | deg | ff_hot_3v0 | 86.595 | 87.422 | met on the schematic |
| phase margin of the OTA, worst of amplify, refresh and start-up at codes 0 and 15 (locked row ota_stability) | at least 60 | 77.719 | deg | ss_mos_bcs_passives | 77.719 | 79.888 | met on the schematic |
| the OTA's offset before calibration lies inside the trim's range (project row ota_offset_in_range) | at most 7.5 | 0.30285 | mV | ff_hot_3v0 | 0.11498 | 0.30285 | met on the schematic |
| a trim decision 0.25 mV above the OTA's null reads high (project row cal_decision_pos) | at least 0.9 | 1 | VDDL | ff_hot_3v0 | 1 | 1 | met on the schematic |
| a trim decision 0.25 mV below the OTA's null reads low (project row cal_decision_neg) | at most 0.1 | 2.3636e-07 | VDDL | ff_hot_3v0 | 1.9841e-11 | 2.3636e-07 | met on the schematic |
| OTA bias wake-up to its current within 1% (locked row bias_startup) | at most 5 | 0.7962 | us | ff_mos_wcs_passives | 0.69246 | 0.7962 | met on the schematic |
| V_REF droop over one 50 us refresh period at code 15 (locked row droop, held here at every crossing) | at most 500 | 32 | uV | ss_mos_bcs_passives | 0 | 32 | met on the schematic |
| the down-shifter's levels and static current on every plateau (the bench's pass figure) | at least 1 | 1 | flag | ss_cold_3v6 | 1 | 1 | met on the schematic |
| V_REF at the start of the droop run is the 2.4 V held (the droop is not read from an empty C_L) | at least 2.39, at most 2.41 | 2.4001 | V | ff_hot_3v0 | 2.4001 | 2.4001 | met on the schematic |

Finding 1 is mended (the droop is read from the held 2.4 V at every crossing); finding 2 (bg_loop's
printed operating point at ff_mos_wcs_passives) and the observation 3 stand as written.

## Third run: the whole circuit at the MOS crossings, and the ramp reference

`make crossings` on 2026-12-24, on the design of commit 4084784: the five cells of the core
extracted (the bias and the ramp sink now too), the ramp reference, bandgap, buffer and shifters
from their schematics, and top15 at the two MOS crossings (design review I10), judged by copies of
its rows. 647 s for the spec group on two cores. Verdict SIGNOFF FAIL: 15 of 17 items passed, and
the two droop rows had no figure at ss_cold_3v6, where ngspice stopped the droop bench on the
supply ramp ("Timestep too small" at 1.38 us, in an HBT of the off bandgap). Every other row was
met. The whole circuit:

| top15 figure | limit (row) | ss_cold_3v6 | ff_hot_3v0 |
|---|---|---|---|
| x_min_v | >= -0.1 (x_min_code15) | -0.0774 | -0.0816 |
| err_mv | <= 12 (prog_err_code15) | 2.02 | 0.88 |
| settle_us | <= 150 (settle_code15) | 130.86 | 110.65 |
| residual (signed) | <= 0.5 (residual_code15) | -0.180 | +0.325 |
| bp_at_s4_mv | <= 10 (bp_at_s4_code15) | 0.72 | 0.08 |
| idd_ua | <= 5 (idd_every_corner, stretch) | 3.86 | 6.30, missed |
| startup_err_mv | (not judged here) | 0.50 | 0.65 |

At ff, 105 C and 3.0 V x_min is -0.0816 V, where the design of the review gave -0.0991 V: the ramp
reference runs the ramp about 8% slower hot than the PTAT sink did.

**The droop bench at ss_cold_3v6:** with a largest step of 10 ns instead of 50 ns the same deck ran
to its end (by hand on a copy of signoff's run folder, then `signoff sim
crossings/pavsc_crossings.toml droop --samples 0`): droop 0, 3, 0 and 32 uV at ss_cold_3v6,
ff_hot_3v0, ff_mos_wcs_passives and ss_mos_bcs_passives, V_REF at its start 2.4001 V at all four.
bench/droop.sp now steps at most 10 ns; the sign-off's droop row at fast_hot reads 3 uV as before
(`signoff sim signoff/pavsc.toml droop --samples 0`).
