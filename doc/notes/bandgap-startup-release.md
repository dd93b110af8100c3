# Bandgap: the start-up let go before the core conducted

**Seen:** at fast MOS against slow passives, cold (ff, rppd and cap_cmim wcs, -40 C, VDD 3.0 V),
bg_start gave the locked row bandgap_startup (20 us) and V(VB) at the freeze missed
(`signoff sim signoff/pavsc_crossing.toml bg_start`, schematic, the design before this note):

| bg_start | HBTs wcs | HBTs bcs |
|---|---|---|
| wake_us, nominal | 18.39 | 20.32 |
| wake_us, 8 samples | 16.97 to 24.37 | 16.99 to 26.92 |
| vb_settle_us (to 0.3 mV), nominal | 25.67 | 27.54 |
| vb_settle_us, 8 samples | 20.72 to 31.55 | 22.68 to 34.02 |

The whole circuit there (top15, HBTs wcs, the core's five cells extracted) gave err_mv 7.62 nominal
and 11.21, 1.06 and 11.82 mV in samples 1 to 3 (row 12 mV), startup_err_mv up to 7.81. A bandgap
alone from a hand deck at the same corner, enabled with C_S on VB, rested through its whole first
wake at V_BG = 0.56 V with no collector current (V(EC) 13 uV); at typical the bandgap alone,
enabled with nothing on it, rested at V_BG = 0.64 V.

**Cause:** MSN released the start-up once V_BG passed its threshold, about 0.7 V. The follower MNF
lifts V_BG that far from D1 within 0.5 us of the enable, while the HBTs carry nothing: at -40 C
their bases need about 0.9 V. The core then either climbed out of its low-current state on its own,
taking 9 to 20 us, or stayed there. Fast MOS lowers MSN's threshold; slow resistors lower the core's
current.

**Fix:** the release now comes from the core's own current. QS, a 25th Q2 unit on E2 and QB, carries
1/24 of Q2's current, about 46 nA at 27 C, through a cascode like MN2's into a PMOS diode. Its 1:1
copy feeds the diode MNK, and MSN, 24 times MNK, pulls SU down against MP5, which gives 1/20 of the
mirror's current, the start-up's included. The start-up therefore holds until Q2's current reaches
about 1/19 of MS's, and, running, MSN outweighs MP5 20 times. MKR holds K low while off. MS went to
0.5/60 so that D1 does not overshoot far before the release (V_CE of Q1 reached 1.50 V at ff, -40 C,
3.6 V with 0.5/20). R1 went from 318 to 311.3 um, because QS's current also flows in R1; V_BG moved
by less than 0.5 mV at every corner of bg_start.

A first version latched instead (K charged by QS's copy from a low preset, MSK on SU, no MP5). It
started at every corner, but with K and SU left floating once running, the loop benches' operating
point came out right or wrong by corner and by the bench's helper; the continuous comparison leaves
no node floating.
Even so, ngspice's homotopies from zero fail at some hot corners, so bg_loop, buf_loop and the
bandgap's .noise deck start from a .nodeset of the running cell beside the 10 nA that removes the
zero-current solution.

**Check:** bg_start (signoff sim, schematic) after the fix: wake_us 4.18 to 4.48 us and
vb_settle_us 8.11 to 9.38 us over both crossing corners and their 8 samples; 3.78 / 4.86 / 2.80 us
and 8.13 / 10.18 / 6.69 us at typical / slow_cold / fast_hot; vce_max_v at most 1.14 V. The whole
circuit at ff_cold_3v0: err_mv 0.94 nominal and at most 3.34 mV in samples 1 to 3, settle_us at most
137.3 us. The new rows of signoff/pavsc_crossing.toml keep this corner in CI.
