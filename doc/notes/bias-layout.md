# The drawn bias and ramp sink: what failed and how it was fixed

layout/pavsc_rampsink.tcl and layout/pavsc_ibias.tcl draw pavsc_rampsink and pavsc_ibias, the two
cells that the OTA's loop bench uses besides the OTA, with the kit's Magic generators (sg13_hv_nmos,
sg13_hv_pmos, cap_cmim, rppd) and the OTA's row procedures in layout/draw.tcl (row, bus, gate_line,
rail, the Metal3 verticals and Metal4 trunks). `make layout` writes their GDS with the other drawn
cells; signoff/pavsc_core.toml judges each alone. Each failure met while drawing, with its cause and
fix, in the order met. The figures at the end are those of the last run.

## Plan

- Ramp sink: the mirror input MR0 (the diode on IBR), MR1 (on DR, the SLOW share) and the sinks
  MK0..MK4 are 28 units of 2u/4u on one gate, IBR, in two rows of 14 fingers on a common
  diffusion each, a dummy unit at each row's end on its own diffusion (all on VSS, dropped by
  LVS). Sources and drains alternate; a drain strip at a row's end drives one finger, the others
  two, which gives the odd devices (MK1 one unit, MK0 five) their single fingers. The drain map,
  searched for centroids near the middle in both axes:
  row B `MK1 MK3 MK4 MK4 MK2 MR1 MK0 MK4`, row A `MK0 MR1 MK4 MK0 MR0 MR1 MK3 MK4`. MR0 and MK2
  (one strip each) stand one pitch beside the middle, MK1 at an end. The switch row (MSSB, MSS,
  MS0..MS4) stands right of the rows' channel.
- Bias: the NMOS of the beta multiplier as one row of 2u/2u units on VBN: MN2 (8x, sources on RS)
  in two halves of 8 fingers with MO3|MN1 between them (IBCP|S|VBN|S), so that MN1 and MN2 share a
  centroid; the PMOS mirror as 8 fingers of 2u/4u on VBP, drains MO2 | MP1 | MP2 (the diode, in the
  middle) | MO1 | MO4; the start-up and enable devices in a row of their own; CK (cap_cmim 7 x 7 um)
  and R1 right of the channel.

## 1. Ramp sink: long parallel buses (first floor plan)

**Seen:** with the switch row under the mirror rows at the left, `signoff extract
signoff/pavsc_core.toml pavsc_rampsink` matched, but BP0 to BP1 was 11 fF: the switch row's twelve
Metal2 buses ran 100 um side by side to the channel on the right, and half the cell below the
mirror rows was empty. **Fix:** the switch row beside the channel (next section).

## 2. Ramp sink: the switch row's buses shorted to the mirror rows' buses

**Seen:** with the switch row right of the channel, LVS: "sg13_hv_nmos: 12 in the layout, 14 in
the schematic ... unmatched nets of the schematic: dr, nk0, nk1 and 3 more". **Cause:** both the
mirror rows (from the left) and the switch row (from the right) reach the channel's verticals on
Metal2 buses at the heights of their own rows, and the rows stand at the same heights: a switch
row's bus running left to its vertical met a mirror row's bus running right to a vertical further
on. **Fix:** the switch row has a channel of its own on its right; Metal4 trunks (one a net: IBR,
DR, NK0..NK4) join the two channels, as the OTA joins its two halves. The switch row's VSS rail
runs on Metal1 under the first channel. 113.1 x 18.2 um, LVS match, DRC clean at the first run.

## 3. Bias: "There isn't a selected subcell; can't change ids"

**Cause:** the capacitor's and the resistor's cells were made (`magic::gencell_makecell`) after
the box had been set for their placement; making a cell moves the box, so the instance landed
elsewhere and `identify` found no selection. **Fix:** make the cell first, then set the box and
place it (as the DEV procedure of the switches does).

## 4. Bias: the resistor 60 um off its place

**Seen:** the resistor's instance stood 60 um right of and 20 um above the point set, the EXTBlock
hint (section 5) where it was meant. **Cause:** the resistor generator draws its device where the
box stands at the time the cell is made, not at the cell's origin, so the cell's origin was off
its centre by the box's position then. **Fix:** the box is set to the origin before the resistor's
cell is made.

## 5. Bias: no rppd in LVS

**Seen:** "rppd: 0 in the layout, 1 in the schematic". **Cause:** Magic writes rppd without the
EXTBlock layer (GDS 111/0), and its own GDS input (as LVS reads the cell) takes poly as rppd only
under PolyRes, EXTBlock, SalBlock and pSD together. A first fix gave EXTBlock as a mask hint on the
top cell (property MASKHINTS_EXTBLOCK, which Magic writes as 111/0): the layer was in the GDS, but
Magic's GDS input finds the resistor only where EXTBlock is in the resistor's own cell. **Fix:** the
mask hint is set on the resistor's cell, over its poly grown by 0.18 um (Rppd.d).

## 6. Bias: the folded resistor open at one end

**Seen:** with EXTBlock in place, Magic's extraction of the GDS gave two rppd, each with both ends
on one net (l = 1.22 mm, w = 0.25 um), and the other terminal on a 0.13 um stub. **Cause:** the
generator's folded form (snake 1, nx 20, l 30) leaves a gap of 0.13 um between the last finger's
PolyRes and its head's GatPoly, and its salicide block covers that head's contact, which would
also break Rppd.c (SalBlock exactly 0.2 um from Cont). An odd nx (21) has the same gap at the top.
**Fix:** R1 is 20 straight segments of 30 um (the generator's nx without snake: one cell, pitch
0.98 um, both heads of each segment clean) joined in series by Metal1 straps between neighbouring
heads, top and bottom in turn, so that both ends come out at the bottom. Netgen merges the series
segments into one body of 600 um, which matches the schematic's w=0.5u l=600u b=0. In simulation
each head adds 70 ohm (the model's rzspec/w), so the extracted bias has 38 heads more than the
schematic's one body: 2.7 kOhm on about 308 kOhm (+0.9 %). bias_start's final current shows it:
0.867 uA at typical extracted against 0.876 uA with the schematics (section "Figures").

## 7. Bias: 38 x M2.d (Metal2 area at least 0.144 um2)

**Seen:** `signoff run signoff/pavsc_core.toml --only drc`: 38 of 'Min. Metal2 area' along the
resistor's heads. **Cause:** the generator's via1 over each head has a Metal2 pad of 0.36 x 0.37
um (0.133 um2); only the two ends, where the routes start, were large enough. **Fix:** the
resistor is made with vias 0, and the two ends get a via1 of their own (V, 0.3 um pads) under
their Metal2 routes. DRC clean after.

## 8. The OTA's phase-margin row now counts

With both cells drawn, every cell of bench/ota_loop.sp has a layout, and signoff counts the row
ota_pm: met at every corner, so its row left signoff/pending. The schematic's two wire-load
estimates of the bias (CW1 20 fF on VBP, CW2 20 fF on VBN) were taken out, as for the OTA (note
"OTA schematic drawn as a circuit", second step): the extracted layout replaces them, and the
whole-circuit benches in signoff/pavsc.toml simulate both cells extracted now that they have their
layout keys. The netlist of the schematic differs from before by exactly those two lines.

## Figures (last run)

Commands: `make netlists layout`, then `signoff run signoff/pavsc_core.toml -j 2` on the sources of
the commit that adds this note (3.5 minutes): SIGNOFF PASS pavsc_core, all five cells DRC clean and
matched, every row met.

| check | pavsc_rampsink | pavsc_ibias |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | no violation |
| LVS (Magic, netgen) | match (the four dummies dropped) | match (the 20 rppd segments merged into one body; the four dummies dropped) |
| size | 113.1 x 18.2 um (2,054 um2) | 99.6 x 32.1 um (3,192 um2) |
| extracted wiring | 190 fF | 216 fF |

Largest extracted capacitances: rampsink, IBR to VSS 52 fF (the gate bars and lines of the 28
units), NK3 to NK4 14 fF and DR to NK0 12 fF (buses side by side in the mirror rows); bias, VBN to
VSS 22 fF, VBP to VDD 14 fF, S to VBN 11 fF.

ota_loop.pm_deg on the OTA, bias and ramp sink all extracted (row: at least 60 degrees):

| corner | pm_deg | pm_0a | pm_15a | pm_0r | pm_15r | pm_0b | pm_15b | a0_db |
|---|---|---|---|---|---|---|---|---|
| typical | 78.95 | 78.95 | 86.66 | 107.98 | 98.89 | 144.44 | 114.19 | 82.7 |
| slow_cold | 79.59 | 79.59 | 86.88 | 107.92 | 98.86 | 144.90 | 114.28 | 82.6 |
| fast_hot | 77.66 | 77.66 | 86.23 | 108.02 | 98.93 | 143.26 | 113.86 | 83.8 |

Against the OTA note's run (bias and ramp sink as schematics) the margins move by 0.05 degree at
most.

bias_start (`signoff sim signoff/pavsc.toml bias_start --corner typical,slow_cold,fast_hot -j 2
--samples 0`, and the same with `--schematic` for all three cells as schematics):

| corner | wake_us extracted | wake_us schematics | ibias_ua extracted | ibias_ua schematics |
|---|---|---|---|---|
| typical | 0.722 | 0.676 | 0.867 | 0.876 |
| slow_cold | 0.858 | 0.707 | 0.619 | 0.625 |
| fast_hot | 0.744 | 0.657 | 1.213 | 1.225 |

The row (at most 5 us) is met either way. When the layouts were drawn the whole-circuit benches
had not been run on them; the clean-clone sign-off of commit cc7433a then ran every bench with the
bias and the ramp sink extracted (SIGNOFF PASS). There the slower bias shows most in bp_at_s4 at
code 15, 9.57 mV at slow_cold (at most 10), and in idd, 4.83 uA at typical.

Not checked: antennas, density (no density = true), mismatch, and the cells' pins against the
level above (pavsc_pga is not drawn).
