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

**Attempt 2 (taken):** the same flat-plus-PTAT reference as a cell of its own, pavsc_rampref
(schematic; it is drawn with the macro), between the bias's IBRMP and the ramp sink's IBR, so that
neither drawn cell changes, and aimed at the cold corner. IBRMP's PTAT current feeds a diode; an
eighth of it biases the weak-inversion NMOS (12u/2u, V_GS about 0.44 V), a follower puts that V_GS
across RF (rhigh, 0.5/3150 um, 10.3 MOhm), a tenth of IBRMP is added as the PTAT share, and a 1:2
PMOS mirror sources the sum into the ramp sink. The cell draws about 90 nA of its own beside the
110 nA it passes on, while the OTA is on. With RF at 0.5/2830 um the whole circuit's X dipped to
-0.0975 V at slow_cold at the steady ramp's start (the cold OTA answers in about 1.5 us), so RF
was made 10% longer. ramp_time (`signoff sim signoff/pavsc.toml ramp_time --samples 0`, commit
5fb62ba):

| corner | ramp_us | slow_us | unit current | IBR |
|---|---|---|---|---|
| typical | 8.74 (was 9.17) | 36.0 (was 37.8) | 55.7 nA | 114.0 nA |
| slow_cold | 11.43 (was 14.05) | 46.7 (was 57.4) | 46.5 nA | 95.5 nA |
| fast_hot | 6.97 (was 5.98) | 28.6 (was 24.5) | 63.6 nA | 129.9 nA |

With RF at 2830 um, the cell was flat within 3.6% over -40 to 105 C at tt and ss and 5.9% at ff
(hand runs of the decks that signoff wrote, the cell schematic); the crossed corners of the
passives still spread it 1.83 times (ff MOS with wcs passives 11.6 us, ss MOS with bcs 5.3 us).

The whole circuit, top15 and top0 (`signoff sim ... --samples 0`, 3c19eb4 with gear against
5fb62ba with trap, where the steady sample window also grew to 17 clocks and the ramp shrank to 18,
note "Code-15 error and residual at slow_cold"):

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| x_min_v, code 15 | -0.0769 to -0.0821 | -0.0694 to -0.0818 | -0.0978 to -0.0801 |
| settle_us, code 15 | 120.45 to 118.75 | 139.95 to 131.75 | 105.95 to 109.75 |
| settle_us, code 0 | 112.15 to 110.45 | 133.05 to 122.85 | 98.75 to 102.56 |
| bp_at_s4_mv, code 15 | 0.091 to 0.060 | 9.558 to 0.930 | 0.078 to 0.092 |
| idd_ua | 4.733 to 4.839 | 3.453 to 3.544 | 6.498 to 6.613 |

X's dip now has the same margin at every corner, the plates reach VSS long before s4 closes, and
settling at slow_cold gained 8 us. It missed 125 us because the start-up ramp now outruns the OTA at
BOOST with C_L: X sits near -75 mV through it, and V_REF follows the OTA's slew, not the ramp. The
current rose by 0.11 uA (the cell's 0.2 uA from VDD while the OTA is on, less two ramp clocks, plus two
sample clocks).

**Conclusion:** a ramp freed from temperature is not freed from the process corners (rhigh moves
25% between its corners), and the cold end of settling is the OTA's slew with C_L at BOOST. The
4.0 uA target needs the OTA's on-time to follow the ramp at each corner: a ramp that ends when the
selected plates reach VSS (design review L3's other way) is the next attempt.
