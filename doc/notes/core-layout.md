# The drawn core, first two cells: what failed and how it was fixed

layout/pavsc_switches.tcl and layout/pavsc_caparray.tcl draw pavsc_switches and pavsc_caparray with
the kit's Magic generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim) and painted wires; `make layout`
writes one GDS a cell and signoff/pavsc_core.toml judges each cell alone. Each failure met while
drawing, with its cause and fix, in the order met. The figures at the end are those of the last run.

## 1. Switches: every gate open in LVS

**Seen:** `signoff extract signoff/pavsc_core.toml pavsc_switches` found 54 nets in the layout
against 33, each gate port short of its device's gate.
**Cause:** with one gate contact (topc 0 botc 1 for the NMOS, topc 1 botc 0 for the PMOS) the
generator centres the device cell on its bounding box, so the channel centre sits 0.095 um from
the cell's origin, away from the contact. The gate wires were drawn for a channel on the origin
and missed the contact.
**Fix:** the NMOS and PMOS procedures place the cell 0.095 um off, so that their x y is the
channel centre; all wires are drawn from the channel centre.

## 2. Switches: 42 Metal1 notches at the gate contacts (M1.b)

**Cause:** the via1 pad (0.3 um square) under each gate sat on a 0.26 um Metal1 stub hanging from
the generator's 0.41 um contact pad: pad, stub and via pad made notches of 0.07 um.
**Fix:** the stub is as wide as the via pad (0.3 um). DRC clean.

## 3. Array: minimum metal area at the substrate tap's via stacks (M2.d, M3.d, M4.d)

**Cause:** the stacks from the p+ tap ring up to the Metal5 ring used the 0.3 um pads of the wired
vias, 0.09 um2 where a pad stands alone, against 0.144 um2.
**Fix:** 0.4 um pads in the stacks.

## 4. Array: OUTA shorted to VSS in LVS

**Seen:** "the ports OUTA and VSS are shorted (that net is the substrate's)".
**Cause:** the bottom plate of an inner dummy was taken on Metal4 straight down to the ring dummy
below it, across the tracks of its row; the jog crossed the row's OUTA track.
**Fix:** each inner dummy's bottom plate runs along its own row's VSS track (a track height of its
own) to the ring dummy at that row's end; its top plate reaches a ring dummy on TopMetal2.

## 5. Array: the ratio row used half its budget on wiring

**Seen:** with the first map the extracted X-to-plate couplings were 1.73 fF a unit for C_A and
1.84 fF a unit for C_S (1.90 for C_S0 in the middle, 1.79 for C_S4): C_S/C_A was 0.027 % off 2,
against the row's 0.05 % (architecture, Budgets: cap ratio 1.2 mV of 12).
**Cause:** a top plate couples (TopMetal1 edges and straps over the gaps) to its neighbours'
bottom plates as well as to its own, so a unit's coupling to X grows with its number of active
neighbours; a dummy neighbour takes that share to VSS instead. The first map put C_A on the rows
next to the ring: its units had two dummy side-neighbours on average, the C_S units one.
**Fix:** a map searched for equal mean active-neighbour counts of the C_S and the C_A units (2.8
on the sides for both; 2.25 and 2.30 on the diagonals), keeping every group's centroid on the
centre, C_S0 mirrored about the middle column and no unit beside one of its own group. The ratio
error fell to 0.0016 %; the per-unit couplings still differ by group (1.71 to 1.95 fF) but stay in
proportion between C_S and C_A.

## 6. Benches

- array_ratio printed nothing at first: ngspice refused `cs[0]` on the one-point .ac result
  ("indexing a scalar"); the deck uses the scalars.
- signoff refused the array_ratio row, whose deck never uses {vdd}: the array has no supply, which
  the row's reason now says.

## Figures (signoff run signoff/pavsc_core.toml: SIGNOFF PASS)

| check | pavsc_switches | pavsc_caparray |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | no violation |
| LVS (Magic, netgen) | match | match (33 shorted dummies dropped) |
| size | 27.5 x 10.0 um (275 um2) | 176.4 x 141.1 um (24,884 um2) |
| extracted wiring | 19.4 fF | 568 fF |
| row | switches_droop 3 uV at fast_hot, 0 at typical and slow_cold (max 500) | array_ratio 0.0018 % at fast_hot, 0.0016 typical, 0.0015 slow_cold (max 0.05) |
| planted fault | | array_top_plate_open caught by LVS |

Not checked: antennas, density (no density = true), and the cells' pins against the level above
(pavsc_pga is not drawn).
