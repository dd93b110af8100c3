# The drawn OTA: what failed and how it was fixed

*Where it is now:* layout/pavsc_ota.tcl draws the cell with the row procedures of layout/draw.tcl,
built with the other drawn cells by `make layout`, and the cell's row is ota_pm in
signoff/pavsc_core.toml. The commands below name the files as they were when run (a separate script
and configuration for the OTA alone). Since the bias and the ramp sink were drawn, the row counts
and is met (note "The drawn bias and ramp sink: what failed and how it was fixed"); section 6 below
is the state before.

layout/pavsc_ota.tcl draws pavsc_ota with the kit's Magic generator (sg13_hv_nmos, sg13_hv_pmos
from ihp-sg13g2-fet.tcl) and painted wires, in one proc, draw_pavsc_ota, that layout/pavsc_core.tcl
can take in. `make layout-ota` runs it through layout/ota_main.tcl and writes
build/layout/pavsc_ota.gds; signoff/pavsc_ota.toml judges the cell alone (DRC, LVS, extracted
netlist, capacitance only) and runs one row on it: the phase margin of bench/ota_loop.sp with its
post script as signoff/pavsc.toml runs it. Each failure met while drawing, with its cause and fix,
in the order met; the figures at the end are those of the last run.

## Plan

Two columns of device rows with a channel of Metal3 verticals between them. Left: the DAC switches
at the bottom (their gates leave on Metal2 at the bottom edge as the ports T0..T4, T0B..T4B, CAL),
six rows of DAC units, then in the NWell the pair and two rows of the tail. Right: four rows of
folding sinks, the NMOS cascodes, then in the NWell the PMOS cascodes, MOFF3 with the mirror and
the PMOS bias, then the NMOS bias. Every row: tap rail, one Metal2 bus for each of its nets, the
devices, a Metal1 bar over each group of gate contacts.

- Pair: 16 fingers of 6u/2u, A B B A A B B A ... (A = MP1 into FA, B = MP2 into FB) on one
  diffusion with a common source strip TS between each A and B pair; a dummy of 6u/2u at each end
  on its own diffusion 0.4 um away, gate, source and drain on VDD (LVS drops both).
- Sinks: four rows of 16 fingers of 1u/4u; drain strips A B B A A B B A in each row (MN3 on FA,
  MN4 on FB), so each device has 8 fingers a row and the same centroid.
- Mirror: 8 fingers of 4u/2u, S A S B S B S A S (MP7 into MA, MP8 into MB).
- DAC: 43 units of 1u/8u on gate VBD in rows of 8 (one of 3), two units on each drain strip
  (one at a row's end for MD0): MD4 spread over four rows, MND (the diode, its strips tied to the
  gate bar) over three, MD3 over two; MDC (0.8u/8u) beside the last row. Each DK net has one
  vertical, over the DK strip of its switch.
- Tail: 30 fingers of 1u/4u in two rows of 15. Devices of one gate and one source that differ only
  in drain share a diffusion: MB0|MNF|MB1 (6 fingers, IBN), MPDR|MPB (3 fingers, VBP),
  MOFF5|MOFF2 and MOFF4|MOFF1 (2 fingers each).

## 1. Magic: invalid command name "sg13g2::sg13_hv_n_defaults"

**Cause:** the row procedure passed its row kind (n or p) where the generator's device name (nmos,
pmos) is wanted. **Fix:** the kind is mapped to the device name before the generator is called.

## 2. Magic: key "VBD" not known in dictionary

**Cause:** the strips of the diode MND are on VBD, which has no bus in its rows (they reach the
gate bar instead); the row procedure looked every strip that is not on the rail up among the
row's buses. **Fix:** a strip whose net has no bus in its row only climbs to its gate bar.

## 3. Magic: "Moving label VDD from metal4 to via3"

**Cause:** the VDD and VSS port labels were put on the Metal4 trunks exactly over a via3.
**Fix:** each is put halfway between the trunk's two vias, on Metal4 alone.

## 4. DRC: 19 x M2.d (Metal2 area at least 0.144 um2)

**Seen:** `signoff run signoff/pavsc_ota.toml --only drc`: 19 of 'Min. Metal2 area', all in the
channel. **Cause:** each tap rail reaches its Metal3 power strap by a via1 and a via2 whose only
Metal2 is their two 0.3 um pads (0.09 um2). **Fix:** a 0.4 um Metal2 square (0.16 um2) under each
such stack. DRC clean after.

## 5. First floor plan: a third column of bias rows, half empty

**Seen:** the bias rows stood as a column of their own on the left with a channel of their own:
203.9 x 65.7 um (13,393 um2), 797 fF of extracted wiring, the column empty above its three rows,
and the bias lines IBN, IBCN, IBCP and EN crossing the whole cell on Metal4 to the right column.
**Fix:** the bias rows stand above the right column's PMOS rows, whose lines they feed: 165.9 x
76.6 um (12,703 um2), 743 fF, and every bias and control port at the top edge. DRC and LVS stayed
clean; the phase margins moved by 0.1 degree.

## 6. The row is met but signoff does not count it

**Seen:** `signoff run signoff/pavsc_ota.toml` ends SIGNOFF FAIL: "ota_pm: pavsc_ibias,
pavsc_rampsink has no layout yet; met on the schematic", while the item ota_pm/schematic passes
(77.6 to 79.6 degrees against 60). **Cause:** bench/ota_loop.sp also instantiates pavsc_ibias and
pavsc_rampsink, which are not drawn (layout = "" in the configuration: noted only, simulated as
their schematics). signoff (checks/spec.py) judges a row of a configuration of kind analog met
only when every cell of its bench has a layout; the row's `cell = "pavsc_ota"` does not narrow
that. The OTA in that run is the extracted one (the run's cells.spice holds Magic's netlist of
pavsc_ota and the schematics of the other two). **Fix:** none within the OTA; the row stands in
signoff/pending as pavsc_ota:spec:ota_pm until the bias and the ramp sink are drawn, and the
verdict is SIGNOFF OPEN.

## Figures (last run)

Commands: `make netlists layout-ota`, then `signoff run signoff/pavsc_ota.toml -j 2`.

| check | result |
|---|---|
| DRC (kit's KLayout deck) | no violation |
| LVS (Magic, netgen) | match: 43 devices and 23 ports (225 fingers drawn; the two pair dummies dropped) |
| size | 165.9 x 76.6 um (12,703 um2) |
| extracted wiring | 743 fF |
| verdict | SIGNOFF OPEN (ota_pm on signoff/pending, section 6) |

Phase margin, ota_loop.pm_deg (row: at least 60 degrees), and its six loops; the OTA extracted,
pavsc_ibias and pavsc_rampsink as schematics:

| corner | pm_deg | pm_0a | pm_15a | pm_0r | pm_15r | pm_0b | pm_15b | a0_db |
|---|---|---|---|---|---|---|---|---|
| typical | 78.9 | 78.9 | 86.7 | 108.1 | 99.0 | 144.9 | 114.4 | 82.7 |
| slow_cold | 79.6 | 79.6 | 86.9 | 108.1 | 98.9 | 145.4 | 114.4 | 82.6 |
| fast_hot | 77.6 | 77.6 | 86.2 | 108.2 | 99.0 | 143.8 | 114.0 | 83.9 |

The same bench on the schematic OTA (no wire loads; `signoff sim signoff/pavsc_ota.toml ota_loop
--corner CORNER --schematic`): pm_deg 82.0 typical, 82.5 slow_cold, 80.8 fast_hot. The drawn
wiring costs about 3 degrees in the amplify loop at code 0, the fastest (crossing at 0.95 to
1.4 MHz), and at most about 1 degree in the other five; a0_db (the worse of OUT = 0.6 and 2.4 V) does not
move.

Largest extracted capacitances: VBD to VSS 118 fF (the gate bars and gate lines of the six DAC
rows), IBN to VSS 96 fF (those of the four sink rows and the bias rows), FA to FB 63 fF (their
strips and buses alternate along the sink rows, and their verticals and trunks run side by side
in the channel), FB to VSS 34 fF and FA to VSS 19 fF. FA and FB are not loaded alike: FB's bus in
the cascode row runs under MN5 to reach the channel. Neither the coupling nor the difference shows
in the margins; a rail between the FA and FB buses would cut the coupling if a later bench needs
it.

Not checked: antennas, density (no density = true), mismatch, and the cell's pins against the
level above (pavsc_pga is not drawn).
