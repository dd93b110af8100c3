# Average supply current: a grid average that missed the current spikes

Row: idd (at most 5 uA, typical). Runs: signoff sim, top15, typical, at the design of the commit
that adds this note (schematic, with the OTA, array and switches extracted).

**Seen:** with ngspice's largest step raised from 10 ns to 250 ns (for sign-off time), top15 at
typical printed idd_ua = 4.774 against 4.571 with 10 ns and 4.564 with 100 ns and 500 ns, while
every other figure agreed to a few microvolts.

**Cause:** pavsc.top averaged i(VDD) over the steady period by interpolating it on a fixed grid
of 2001 points (25 ns apart). The supply current is mostly narrow spikes (the level shifters'
edges, s1 charging C_S, s3 closing onto C_L), which such a grid hits or misses by chance, so the
figure depended on where the simulator had put its points. All earlier figures were low.

**Fix:** mean_over now integrates the piecewise-linear waveform through every simulated point
(trapezoids, with the window's ends interpolated), which is exact for what ngspice computed. The
same four runs then give 4.9110, 4.9105, 4.9105 and 4.9105 uA (10, 100, 250 and 500 ns). The row
is met, with less margin than the old figure showed (4.91 against 5 uA); the datasheet's current
figures are taken again from the sign-off run.

In the clean-clone sign-off of commit cc7433a, with the bias and the ramp sink drawn (the extracted
bias runs about 1 % lower), the row reads 4.827 uA.
