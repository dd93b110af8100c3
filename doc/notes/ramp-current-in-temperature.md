# A ramp current flat in temperature leaves the cold corner slow

**Seen:** the ramp sink's unit current comes from the bias's IBRMP, a weak-inversion beta
multiplier (n UT ln 8 / R on rppd), so it is PTAT, and the plates take 2.3 times as long to reach
VSS at slow_cold as at fast_hot. The clock counts are set by the cold end: the steady ramp's 20
clocks, the start-up ramp's 62 clocks, and through them the OTA's on-time (design review I4, L3),
the settling time and bp_at_s4 (I3). ramp_time (bench/ramp_time.sp: the bias and the ramp sink
from EN, BP0 as five kit MIM units precharged to 1.2 V, from RAMP to BP0 at 10 mV), run with
`signoff sim signoff/pavsc.toml ramp_time --samples 0` on the drawn, extracted cells:

| corner | ramp_us (RAMP) | slow_us (SLOW) | unit current |
|---|---|---|---|
| typical | 9.17 | 37.8 | 53.0 nA |
| slow_cold | 14.05 | 57.4 | 37.7 nA |
| fast_hot | 5.98 | 24.5 | 74.3 nA |

**Attempt 1 (block level, schematic, not taken):** IBRMP as the sum of a flat 75 nA and a PTAT
25 nA, with IBOTA, IBCN and IBCP unchanged. The flat part is a weak-inversion gate-source voltage
(24u/2u, about 0.4 V) put across an rhigh resistor of 0.5/1350 um (about 4 MOhm) by a follower,
whose falling V_GS tracks rhigh's -2300 ppm/K; the PTAT part is MO4 lengthened to 2u/16u. The new
branch takes its 25 nA bias from the main bias, so the existing kick starts it. ramp_time on the
schematic, at each process over -40, 27 and 105 C:

| process, temp | ramp_us before | ramp_us after | slow_us before | slow_us after | extra supply |
|---|---|---|---|---|---|
| tt, 27 C | 9.06 | 9.94 | 37.0 | 40.6 | 114 nA |
| tt, -40 / 105 C | 11.14 / 7.48 | 10.22 / 10.30 | 45.9 / 30.2 | 42.1 / 41.7 | 130 / 81 nA |
| ss (wcs), -40 C | 13.88 | 12.96 | 56.4 | 52.6 | 111 nA |
| ss (wcs), 27 / 105 C | 11.22 / 9.24 | 12.46 / 12.68 | 45.2 / 36.9 | 50.3 / 50.8 | 99 / 73 nA |
| ff (bcs), 105 C | 5.90 | 7.98 | 24.0 | 32.5 | 97 nA |
| ff (bcs), -40 / 27 C | 8.71 / 7.12 | 7.61 / 7.51 | 36.1 / 29.3 | 31.5 / 30.9 | 162 / 142 nA |

The current is flat to about 2% over temperature at each process, but the corners still span
1.62 times, because rhigh's sheet resistance moves 25% between its corners and the MIM 10%. The
cold corner, which sets the clock counts, gains only 7% (13.9 to 13.0 us), about one clock of the
steady ramp and four of the start-up's, against 1,800 um² of new layout in the bias and 60 nA of
average supply. Made 10% stronger, it would reach about 11.8 and 47.8 us cold and put fast_hot back
at today's 6.7 us: two to three ramp clocks, about 0.2 uA, still short of the 4.0 uA target and of
settling in 125 us.

**Conclusion:** a ramp freed from temperature does not free it from the process corners. A ramp
that ends when the selected plates reach VSS (design review L3's other way) adapts to both, and is
the next attempt. The schematic of attempt 1 was not committed; its figures are above.
