Design review of the pavsc plan
===============================

The plan was reviewed before any design work, by reading the specification, the locked rows and the
architecture and working concrete cases by hand; nothing was simulated in the review itself. A
second reading of the plan added the cases R1-R4. The first design, run at every corner, was then
read in the same way, with two 400 us whole-circuit runs that saved the OTA's inner nodes (G1-G12),
and the repaired plan once more (H1-H5). The signed-off design was read with three more runs (I1-I10),
revisions 3 and 4 of the plan by reading (J1-J5, L1-L5), the house-style landing with a timed
clean-clone run and 46 whole-circuit runs (K1-K6), and later runs at power-up and at the crossings
(M1-M2). Each row gives the failing case, its severity,
the fix taken into the design, and the test or run that covers it now. "Covered by" names a bench
of ``signoff/pavsc.toml`` or a test. A finding whose fix belongs to later work is entered as open:
its fix column gives the plan's fix and its covered-by column says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Steady amplify, code 15: grounding a bottom-plate group in nanoseconds while OUT is a
       0.3 pF node kicks X to -0.5 to -1.0 V; s2 then conducts and loses charge (0.1 pC is 25 mV).
     - breaks programming error, main and drift rows
     - Current-limited discharge of the selected plates (pavsc_rampsink, 50 nA per unit, about
       10 us), then s4 closes.
     - top15 and top0 print x_min_v (must stay above -0.1 V); prog_err rows
   * - F2
     - Start-up with C_L at 0 V: the OTA cannot lift OUT and 50 pF at the normal ramp, X stays
       negative for microseconds and the first period lands hundreds of mV low.
     - misses the settling rows
     - s3 closes before the ramp; the start-up ramp runs 4x slower (SLOW) with the OTA at BOOST;
       s3 is held until C_L settles; every code change reruns the start-up period.
     - settle_code15, settle_code0
   * - F3
     - Refresh to sleep: s3 opening on the same edge as s5 and s2 closing discharges C_L through
       the overlap (about 1.8 mV per ns).
     - misses programming error
     - Break before make: s3 opens one clock before s5 and s2 close; disable in the same order;
       s5 opens a clock before s3 closes in the start-up period.
     - top15 err_mv; ctrl_bench (checks bbm_overlap, bbm_open, bbm_close, disable_order)
   * - F4
     - A trim found at 4x bias is used at normal bias, where the pair's gm/I and the sinks'
       offset differ: 2 to 4 mV at V_REF in the worst of 8 samples.
     - misses the mismatch rows
     - All five trim decisions at normal bias (see R3).
     - prog_err mismatch rows; top benches print trim
   * - F5
     - C_A was reset only in amplify and refresh, never before the next amplify: the second period
       aims at twice the output.
     - breaks the function from the second period
     - s6 closed in every phase but calibration; sleep and sample reset C_A through s2 and s5.
     - top15 and top0 over several steady periods
   * - F6
     - The OTA pair with its well on its sources has about 0.3 V of threshold at fast_hot, so its
       sources fall below the folding nodes and the gain collapses.
     - misses programming error (gain error)
     - The pair's n-well goes to VDD.
     - ota_loop prints a0_db at every corner
   * - F7
     - The OTA switched on after X is frozen changes the charge under the input gates: 2 to 9 mV at
       V_REF that calibration never sees.
     - misses programming error
     - The OTA warms up three clocks while s2 still holds X.
     - top15 and top0 err_mv
   * - F8
     - An NMOS-input five-transistor buffer has drains 0.75 to 1.5 V apart with VDD, giving a DIBL
       offset of 0.5 to 3.4 mV, doubled at code 15.
     - threatens prog_err_code15
     - PMOS-input pair with an NMOS mirror: its drains differ by about 0.55 V whatever VDD.
     - prog_err_code15 at the 3.0 V and 3.6 V corners
   * - F9
     - kT/C was taken on C_S; the charge frozen on X has variance kT*C_X (12.4 pF), 57 uV at 27 C,
       which leaves the bandgap less than budgeted.
     - threatens noise
     - Budget corrected; bandgap emitter ratio 1:24; the noise bench prints each term.
     - noise row at every corner (estimate from .noise plus kT/C)
   * - R1
     - Sampling during the last calibration clocks: the buffer's charging current through s2
       lifts X by several millivolts while the last trim bits are decided, forcing them.
     - misses programming error (residual 1.5 mV instead of 0.6)
     - The buffer samples only after the last trim decision (16 more clocks).
     - top15 and top0 err_mv and trim; settling rows hold the added time
   * - R2
     - A code change reran only the start-up period, which never samples V_BG: with the new code
       from sleep the plates hold nothing and V_REF goes wrong for several periods.
     - breaks the function after a code change
     - A code change runs the 16 wake-and-sample clocks with the new code, then the start-up
       period.
     - code_step_up, code_step_down; ctrl_bench (check code_change)
   * - R3
     - The top two trim bits decided at BOOST, where a trim step is worth a different voltage,
       cannot be corrected by the last three: up to 1.75 mV of residual.
     - misses the mismatch rows
     - All five bits at normal bias (57 clocks of calibration).
     - prog_err mismatch rows
   * - R4
     - A BOOST pin on the shared bias would also speed up the ramp sink by 4 and cancel SLOW, so
       the start-up ramp would outrun the OTA and lose charge through s2 (the F2 fault again).
     - misses the settling rows
     - pavsc_ibias has no BOOST; only the OTA's own mirrors multiply by 4.
     - settle_code15, x_min_v of top15
   * - G1
     - slow_cold start-up period: the OTA at BOOST slews behind the SLOW ramp (X at -58 mV
       for 45 us),
       and BOOST and s3 ended on the same clock with X still at -16 mV; V_REF left the start-
       up 61 mV
       low and each 6-clock refresh closed about half of it.
     - misses prog_err_code15, settle_code15 and tc
     - The start-up ramp runs 62 clocks; s4 closes once the plates are at VSS; BOOST stays on
       12 more
       clocks while OUT catches up with C_L (about 4 us a time constant), then s3 stays closed 16
       clocks at normal bias before it opens.
     - top15 and top0 print startup_err_mv (project rows startup_err_code15/code0, at most 2 mV);
       settle_code15
   * - G2
     - The ramp sink is PTAT (0.7x at -40 C): at the end of the start-up ramp BP4 was still
       at 0.156 V
       and s4 kicked X to -109 mV.
     - threatens prog_err at slow_cold
     - Both ramp windows are long enough for the cold sink: 62 clocks at start-up, 20 in each steady
       period, which starts a clock after s6 closes so that the OTA has left its low rail.
     - top15 and top0 print bp_at_s4_mv and x_min_v (project rows bp_at_s4_code15/code0, at most 10
       mV; x_min_code15/code0, at least -0.1 V)
   * - G3
     - V_REF settled 5.5 mV above G*V_BG at typical at both codes; about 3 mV of it was a code-
       independent fixed error.
     - eats half the programming-error row
     - Cause found by saving the OTA's nodes at the freeze: with the OTA on while C_A was reset, its
       output current through s5 held OUT, and C_A's bottom plate, about 3.8 mV above VSS,
       which went
       1:1 onto V_REF. C_A is now reset while the OTA is still off (s6 opens at clock 12, the OTA
       starts at 13), and OUT is released two clocks before X freezes so that the OTA leaves its low
       rail first. The transfer law is unchanged.
     - top15 and top0 err_mv at every corner and sample
   * - G4
     - Calibration read OUT against the shifter's trip point after a reset to 0 V; OUT's low rail is
       0.28 V, so a small positive offset read as negative and the search landed one step low (X at
       +0.8 mV in amplify).
     - misses the residual budget
     - pavsc_lvldn has an auto-zero switch (az): OUT starts each decision at the comparator's
       own trip
       point and leaves it by the offset's sign. A calibration cell lifts OUT about a third
       of a step
       while s6 is open, so the search rounds (H2).
     - cal_decision (project rows: +-0.25 mV about the null read high and low at every corner);
       residual_mv rows at every corner and in the mismatch samples
   * - G5
     - ota_loop checked only normal bias; the start-up period runs the OTA at BOOST onto C_L.
     - unshown stability
     - ota_loop adds the start-up loop (BOOST, s3 and C_L) at codes 0 and 15 and prints a0 at BOOST
       with OUT at 2.4 V.
     - ota_stability is the worst of the six loops
   * - G6
     - settle_us and err_mv took V_REF at 250 us, and tc at 200 us, while it was still moving at
       slow_cold.
     - rows judged an unsettled figure
     - The top benches run two steady refreshes past the start-up period and print vref_step_mv, the
       difference of the last two refresh reads; tc reads V_REF the same way and prints tc_step_mv.
     - project rows vref_step_code15/code0 (at most 1 mV)
   * - G7
     - The offset before calibration was estimated from the trim code.
     - the specification asks for it reported
     - A short OTA bench measures it at mid-code in closed loop, with the trim step.
     - ota_offset at every corner and over 8 samples (project rows: inside the trim's range)
   * - G8
     - The requirement V_CE <= 1.5 V at 3.6 V had no figure.
     - unshown requirement
     - bg_start prints the largest V_CE of each HBT.
     - project row vce_max at every corner
   * - G9
     - The bandgap's wake-up is not monotonic in its compensation (1.2 pF gave 20.6 us at
       typical) and
       no sample checked it.
     - threatens bandgap_startup
     - Not changed: with the 1.0 pF in use, the wake is at most 8.8 us over 8 samples at each of the
       three corners. The start-up is now held until the core conducts (M2).
     - project row bandgap_startup_mismatch (8 samples, 20 us)
   * - G10
     - cmp reached the search's flop unsynchronised.
     - metastable decision in silicon
     - Two-flop synchroniser; the decision is taken on its output, 6 us after the auto-zero's
       release.
     - ctrl_reset (no unknown output); cal_decision reads at the synchroniser's sampling time
   * - G11
     - pavsc/worst.py was used only by its test; the benches picked their worst in ngspice control
       code.
     - untested measurement
     - The picks of ota_loop, buf_loop, bg_start and tc go through pavsc.worst (post script
       pavsc.pick, and pavsc.tcrun).
     - tests of pavsc.worst and pavsc.pick
   * - G12
     - The leaf schematics were grids of devices with a label on every pin; four were written by a
       generator.
     - fails the field's review
     - Every leaf cell is drawn by hand as a circuit, with wires and a reason beside each
       device; the
       generator is gone. The netlists were compared device by device with the ones before
       (notes "Six leaf
       schematics redrawn as circuits: the netlists before and after", and those on the OTA, the
       array and the switches).
     - the netlist comparison, recorded in that note
   * - H1
     - The start-up ended at BOOST while the trim was found at normal bias.
     - startup and settled-figure rows fail
     - BOOST is released 16 clocks before s3 opens.
     - startup_err rows; ota_loop a0_boost_db
   * - H2
     - A sign-based search truncates: a residual anywhere in one step, plus G4's dead zone.
     - residual row and error margin
     - The calibration cell makes the search round; the drawn array is held to 0.05% (array_ratio in
       the drawn core's configuration).
     - residual rows; array_ratio
   * - H3
     - The model counting capacitor units misses what the extracted array's ratio does.
     - locked model row
     - The model takes C_S and C_A as capacitances measured on the simulated (extracted) array by
       the bench model_array; its search may land one trim step from the transistors', which the
       row bears (note "The real-number model against the transistors").
     - model_agreement
   * - H4
     - A C_S fault in the schematic alone changes nothing simulated once the array is drawn.
     - uncaught planted fault
     - The patch tests/faults/cs_unit.patch changes the schematic and the layout script alike (LVS
       still matches) and aims at array_ratio of the drawn core's configuration; it moves the
       model's measured C_S3 from 1.611 to 1.209 pF.
     - fault cs_unit (caught)
   * - H5
     - code_step 0 to 15 to 0 in one run would be the longest job of CI.
     - CI past 30 minutes
     - code_step_up and code_step_down are two benches run side by side; an extracted whole-circuit
       run was timed before the layout landed (198 s at typical with the array and switches
       extracted, against 220 s on the schematic, one thread each).
     - CI time: 24.7 minutes on a clean clone with 8 cores (note "Sign-off time of the
       whole-circuit runs")
   * - I1
     - The hold is a first-order switched-capacitor low-pass (α = 0.298 / 0.266 / 0.342 at
       typical / slow_cold / fast_hot with a 3-clock refresh), and the noise bench counted every
       sampled term at full weight: 388.8 uV printed at fast_hot where the hold passes about half.
     - the noise row and its stretch judged the wrong figure
     - The noise bench measures α on the transistors in its own kick run (250 fC taken from C_L
       in the first steady sleep, five refreshes read) and weights the sampled terms above the
       hold's corner f_h = α/(2πT) by w = sqrt(α/(2-α)), the bandgap's part below f_h whole. The
       refresh is cut to two clocks (38-39), which sets α at 0.2215 / 0.1984 / 0.2550 at typical /
       slow_cold / fast_hot. The model checks the
       weighting on 3000 periods within 2% (note "The hold's noise weighting on a long record of
       the model").
     - noise (rows noise, noise_stretch and the project's noise_target, 195.9 uV worst, at
       fast_hot); noise prints alpha and alpha_1..alpha_3; ``make model-noise``
   * - I2
     - A code change is not monotonic: 0 to 15 dips to about 0.22 V, 15 to 0 undershoots to
       about 0.33 V.
     - product behaviour
     - Open: V_REF stays between the old and the new level within 12 mV through a code change.
     - open; code_step_up and code_step_down print vref_min_v
   * - I3
     - Thin margins of the signed-off figures: noise 2.8%, idd 3.5%, model_agreement 3.6%,
       settle_code15 6.5%, bp_at_s4 4.3%.
     - yield
     - Noise: answered here (I1). idd ≤ 4.0 uA at typical, idd ≤ 5 uA at every corner, settle
       ≤ 125 us at every corner and sample and bp_at_s4 ≤ 7 mV are project rows, stretch while
       missed. The ramp reference (L3) brought bp_at_s4 to 0.93 mV and settle at slow_cold to
       131.75 us, and the current rose 0.11 uA (note "A ramp current flat in temperature leaves
       the cold corner slow"). model_agreement ≤ 1.0 mV is open (J2).
     - noise_target; idd_target, idd_every_corner, settle_code15_target, settle_code0_target and
       their mismatch rows, bp_at_s4_code15_target, bp_at_s4_code0_target (stretch)
   * - I4
     - The supply current by block: the OTA and bias 2.5 uA of the average, the bandgap and buffer
       1.3 uA, switching about 1 uA.
     - the current margin
     - Partly: the datasheet gives the current by phase at every corner (section 4.3); every
       phase at fast_hot draws about 1.4 times typical's, because the biases are PTAT. Open:
       shorter OTA-on time (the ramp that ends on an event, L3), a smaller enable kick.
     - idd; idd_target and idd_every_corner (stretch); ``python3 -m pavsc.plots phases``
   * - I5
     - About 2.5 mV of the code-15 error at slow_cold is untraced.
     - unexplained error
     - Traced by two diagnostic runs: 2.68 mV is the buffer still slewing C_S at the freeze
       (-40 C, PTAT tail), and the slow_cold residual is the ramp's tail. The steady sample
       window is 17 clocks, paid for by a shorter ramp on the ramp reference: err at slow_cold
       2.19 mV (was 4.65).
     - prog_err_code15 at slow_cold; note "Code-15 error and residual at slow_cold"
   * - I6
     - The drift at ss is mostly a slope, not a bow.
     - the drift stretch
     - Open: a curvature-corrected bandgap with its PTAT weight centred between the process
       corners.
     - open; tc
   * - I7
     - The README opens with a 44-row, 10-column table, and the specification's rows drown among
       the project's own.
     - readability
     - The README's table holds the specification's rows alone (row, limit, worst figure, where,
       what it simulates), written by ``python3 -m pavsc.sheet --specification``. The datasheet
       keeps every row.
     - README; tests/test_sheet.py
   * - I8
     - One 1,100-line script drew the five cells of the core, and the bandgap, buffer, shifters
       and C_L are still to be drawn.
     - one block a file
     - One layout script a cell (layout/CELL.tcl) with one small file of shared drawing steps. The
       cells' extracted netlists equal those of the single script.
     - drc, lvs and pex of ``signoff/pavsc_core.toml``; faults array_top_plate_open and cs_unit
   * - I9
     - Every whole-circuit row reads "met on the schematic": the bandgap, buffer, shifters and C_L
       are schematic.
     - views
     - Open: the rest of the macro drawn and extracted, then a top assembly.
     - open
   * - I10
     - The whole circuit at the two MOS crossings: x_min -0.0991 V at ff, 105 C, 3.0 V; err 3.90 mV
       at ss, -40 C, 3.6 V. Six samples of another seed at fast_hot reached -0.1013 V.
     - no x_min margin at a legal crossing
     - top15 at the two MOS crossings in the crossings configuration, with x_min, err, settle,
       residual, bp_at_s4 and idd rows (note "Crossings: each block's shortest bench at the
       crossed corners"): x_min -0.0816 V at ff, 105 C, 3.0 V and -0.0774 V at ss, -40 C, 3.6 V,
       because the ramp reference runs the hot ramp slower; idd 6.30 uA at the first (stretch).
     - crossings (``make crossings``, outside CI)
   * - J1
     - A rise of three codes or more has no clock at which s3 can close without x_min or a dip
       failing at one corner.
     - the monotonic code change or x_min
     - Open: rises close s3 on an event (OUT reaching VREF).
     - open
   * - J2
     - The 1.0 mV model target is smaller than one trim step.
     - a fragile locked row
     - Open: the model bench also prints the model at the transistors' own trim code.
     - open; model
   * - J3
     - Lowering α by a weaker OTA in refresh moves the sinks' offset away from the trimmed one
       (1.6-3.3 mV at V_REF over 8 samples), and a resistive s3 starves the start-up.
     - mismatch programming-error rows, start-up
     - α is lowered by the refresh length only (38-40 cut to 38-39), with the OTA at the
       calibration's bias and the present s3.
     - noise (alpha at each corner); prog_err mismatch rows; startup_err rows
   * - J4
     - The 4.0 uA target: the present levers give 4.0-4.1 uA, and part 2's bandgap may give back
       0.35-0.6 uA.
     - current target
     - Open: the bandgap and buffer at most 4.1 uA while on, the wake at most 8 us. The 17-clock
       sample window (I5) adds two clocks of them.
     - open; idd
   * - J5
     - One R2 strip left out moves V_BG 6-10 mV and the drift about 26 ppm/C, uncaught.
     - planted fault uncaught
     - Open: a fault aimed at the extracted bandgap's V_BG.
     - open
   * - K1
     - Buffer offset σ = 1.96 mV over 14 samples; the code-15 error reached 7.35 mV.
     - no yield margin on the programming-error row
     - Open: σ(V_os,buf) ≤ 0.7 mV by a larger pair and mirror.
     - open; prog_err_code15_mismatch
   * - K2
     - A re-enable dumps the held level to about 0.8 V for about 50 us.
     - product behaviour
     - Open: the start-up closes s3 only once OUT has reached VREF.
     - open
   * - K3
     - Load recovery is T/α: lowering α slows the recovery from a load's charge kick.
     - datasheet
     - The noise bench's kick run gives at each corner the time to 10% of a kick, the largest
       charge a period for a 1 mV error and (1-α)/α, the standing error per unit of droop a
       period: 460 / 521 / 391 us to 10%, 11.2 / 11.0 / 11.6 fC and 3.52 / 4.04 / 2.92 at typical /
       slow_cold / fast_hot (datasheet section 6.5).
     - noise (t_10pct_us, q_1mv_fc, standing_uv_per_uv)
   * - K4
     - CI took 26.6-27.8 minutes on 8 cores and 188 core-minutes of CPU at 0a9c876.
     - landing
     - The runs end at their last read (264, 377 and 414 us), the settled level is extrapolated
       rather than waited for, the α bench is the kick run that the noise bench needs anyway, and
       the project's rows start the longest of its own runs first, tc runs two temperatures at a
       time, and the two configurations run side by side. At 42732f4: 27.2 minutes and 199.0
       core-minutes, with the kick run in, against 28.3 minutes and 203.2 core-minutes for 0a9c876 on
       the same machine (note "Sign-off time of the whole-circuit runs").
     - the closing notes; the datasheet's bench table (core-minutes a bench)
   * - K5
     - At slow_cold the code-15 error reached 10.38 mV in 14 samples and the residual -0.77 mV.
     - yield at the cold corner
     - ``make corner-samples`` runs top15's eight samples at slow_cold and fast_hot (note
       "Mismatch samples at slow_cold and fast_hot", with the misses). The slow_cold bias is
       traced (I5) and removed by the longer sample window; the residual's cold bias was the
       ramp's tail, which the ramp reference shortens.
     - ``make corner-samples`` (outside CI); prog_err and residual rows at typical's samples
   * - K6
     - 2 of 14 samples of another seed at fast_hot were voided by d_cosim losing step at the first
       clock edge, 0.504 us, while the supplies ramp.
     - CI robustness
     - The clock starts at 3.5 us, 1.5 us after the supplies settle, reset releases at 4.25 us and
       enable rises at 5.25 us, a quarter clock from the edges; enable is still sampled at 5.5 us,
       so the controller's timeline is unchanged. Six samples of seed 2027 at fast_hot and the
       nominal run all ran to their end, none losing step.
     - every whole-circuit bench (bench/top.inc); note "The clock starts after the supplies
       settle"
   * - L1
     - An event that waits for OUT to reach VREF never fires where the held level is above the
       target.
     - ready reports a wrong rail
     - Open: every start-up closes s3 on the event or one clock after s4 closes.
     - open
   * - L2
     - Capacitance from X to OUT or OUTA in the extracted macro acts as more C_A (-0.55 mV/fF).
     - a locked row fails once the macro is drawn
     - Open: X's coupling to OUT, OUTA, VB and the plates ≤ 0.1 fF.
     - open
   * - L3
     - The 4.0 uA target has no lever left among clock counts.
     - current target
     - Partly: the ramp reference gives the ramp sink a current flat over temperature (attempt
       2; an in-bias version was attempt 1), but rhigh's corners still spread it 1.6 times, so
       the clock counts gain two ramp clocks, spent on the sample window. Open: a ramp that ends
       when the plates reach VSS.
     - ramp_time (ramp_in_window, slow_ramp_in_window); idd
   * - L4
     - The hold turns a droop d a refresh into a standing error d(1-α)/α: 1.3 mV at a 3.2 ms
       period with α = 0.13.
     - the modes' error
     - Open for the modes. At the 50 us period it is stated: the noise bench prints (1-α)/α,
       and with the droop row's 3 uV a period at fast_hot the standing error is 8.8 uV.
     - open; noise (standing_uv_per_uv)
   * - L5
     - New benches would add about 110 core-minutes to about 190.
     - landing
     - Measured before and after (K4); each bench's core-minutes in the datasheet's bench table.
     - the closing notes; the datasheet's bench table
   * - M1
     - An enable during the VDD ramp calibrates at the low supply: trim 7 against 15, V_REF 1.26 V
       555 us later.
     - wrong power-up
     - The datasheet: en rises after both supplies are in range.
     - the datasheet
   * - M2
     - Fast MOS, slow passives, -40 C: the start-up let go at V_BG = 0.7 V, with the HBTs still
       off; wake 27 us, 11.8 mV error.
     - bandgap_startup missed
     - The core's own current releases it.
     - signoff/pavsc_crossing.toml
