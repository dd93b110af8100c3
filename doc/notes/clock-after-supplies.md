# The clock starts after the supplies settle

**Seen:** in 14 mismatch samples of top15 at fast_hot drawn with a seed that the project does not
use, 2 runs were voided: the controller's co-simulation lost step with ngspice ("XSPICE time is
behind vtime", "time reversal in Icarus Shim VPI") at the first clock edge, 0.504 us, while both
supplies still ramped (0 to 2 us). The project's own seed never met it.

**Cause:** d_cosim cannot roll back. When ngspice rejects a time step just after a digital event,
Icarus has already run past the time that ngspice returns to. bench/top.inc started the clock at
0.5 us and released reset at 3 us, so the clock's first edges and their events fell on the supply
ramp, where every node of the circuit moves and both voided runs lost step.

**Fix:** bench/top.inc starts the clock at 3.5 us, 1.5 us after the supplies have settled, releases
reset at 4.25 us and raises enable at 5.25 us, each a quarter clock from the edges. The controller
first samples enable at the 5.5 us edge as before, so its timeline from enable, and every figure
read from it, is unchanged. The model benches (model/pavsc_model_tb.sv,
model/pavsc_model_noise_tb.sv) follow the same times.

**Check:** `signoff sim signoff/pavsc.toml top15 --corner fast_hot --samples 6 --seed 2027` on
commit 42732f4 (whole circuit, the core's five cells extracted): the nominal run and all six samples
ran to their end; none of the seven logs holds "XSPICE time is behind vtime" or "time reversal".
Six samples cannot show that the fault is gone, whose rate was 2 in 14; they show that the runs
no longer meet it at the ramp, where no digital event is left.

The same samples gave a code-15 error of 1.47 to 6.88 mV, 6.32 to 6.63 uA, and x_min_v of
-0.1008 and -0.1013 V in samples 3 and 6, past the -0.1 V that the x_min rows hold at the corners
without samples (nominal fast_hot: -0.0978 V). The ramp has no x_min margin under mismatch at
fast_hot either (design review I10, open).

**Check again with trapezoidal integration** (bench/top.inc sets method=trap since commit 5fb62ba,
which moves every time step): the same command on commit 4084784 ran the nominal run and all six
samples of seed 2027 at fast_hot to their end, with no "XSPICE time is behind vtime" or "time
reversal" in any log. With the ramp reference, x_min_v there now lies between -0.0846 and
-0.0736 V, and the code-15 error between 1.49 and 6.85 mV.
