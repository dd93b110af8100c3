# Settled V_REF from the refreshes' geometric approach

**Seen:** with the refresh cut from three clocks to two (α about 0.22 at typical), the last refresh
read of a 266 us run is no longer the settled level. At code 15, typical, the reads 1 us after s3
opens at the start-up's end and after the two steady refreshes differ by 0.0250 and 0.0196 mV, and
the last read still sits about 0.07 mV from the level the hold is heading for. Waiting for it costs
about ten more periods a run (the error shrinks by 1 - α a period).

**Cause:** the hold is a first-order low-pass: each refresh moves C_L the fraction α of the way to
the level the OTA drives, so after the start-up the reads approach the settled level as
V[k] = V_inf + (V[0] - V_inf)(1 - α)^k. Only the start-up's error, a fraction of a millivolt, is left
to decay.

**Fix:** pavsc.top's `settled_level` takes the last three refresh reads and extrapolates the
geometric approach (Aitken): with corrections d1 = V[1] - V[0] and d2 = V[2] - V[1], the ratio is
r = d2/d1 and V_inf = V[2] + d2 r/(1 - r). A last correction under 5 uV is taken as settled, and reads
that do not shrink in one direction (r outside 0 to 1) are refused, because the hold cannot make
them. top15, top0, the code-step benches and the model bench's transistor run take V_REF this way
and print vref_extrap_mv, the size of the extrapolation; tc prints the largest over its
temperatures as tc_extrap_mv. vref_step_mv and its rows stay. The model runs to 2014 us (35 more
periods) so that its V_REF is settled without extrapolation.

**Check:** `signoff sim signoff/pavsc.toml top15 --corner typical --samples 0` on this design:
vref_extrap_mv = 0.0711 from r = 0.784, against 1 - α = 0.779 from the noise bench's kick run at
typical (`signoff sim signoff/pavsc.toml noise --corner typical`, α = 0.2214). The reads' scatter
is far below the 5 uV floor: in the kick run, α from successive corrections of about 1 mV agree to
1e-4.
