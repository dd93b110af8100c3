# OTA schematic drawn as a circuit (design review G12)

*Where it is now:* the layout named below is layout/pavsc_ota.tcl.

xschem/pavsc_ota.sch was written by a device-list generator (xschem/gen/cells.py, function
ota()) as a grid of devices with a label on every pin and no wire. It is now drawn as a circuit:
VDD on top, VSS at the bottom; the cascode bias diodes (MCP, MCN), the IBN diode with its BOOST
units (MB0, MB1, MSB), the VBP and VBD references (MNF, MPB, MPDR, MND) and the off devices
MOFF1-6 on the left; the tail MPT and the pair MP1/MP2 in the middle left; the folding nodes FA
and FB as two wires from the pair across the trim DAC (MD0-MD4 with MSA0-4/MSC0-4 into FA/FB,
and the calibration cell MDC/MSCAL on CAL) to the two folding branches on the right (sinks
MN3/MN4, NMOS cascodes MN5/MN6, PMOS cascodes MP9/MP10, wide-swing mirror MP7/MP8, MOFF3,
OUT). Local nets are wires; ports, body ties away from the source and the long bias lines (IBN,
VBP, VBD, IBCN, IBCP, EN, ENB) are labels. The reason for each size stands beside each device.
ota() is gone from xschem/gen/cells.py and pavsc_ota from the generated list of
tests/test_schematics.py.

## Proof that the circuit did not change

Netlist of the generated schematic (the last commit that had it) and of the drawn one, then the
two compared line by line after dropping xschem's path comment, squeezing blanks and sorting
(so order and spacing do not count):

    mkdir -p ~/.xschem /tmp/before
    git show cb419f3:xschem/pavsc_ota.sch > /tmp/before/pavsc_ota.sch
    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
      --tcl 'set top_is_subckt 1; set undo_type memory' -o /tmp/before -N pavsc_ota.spice \
      /tmp/before/pavsc_ota.sch
    make build/xschem/pavsc_ota.spice
    norm() { grep -v '^\*\*' "$1" | tr -s ' ' | sort; }
    diff <(norm /tmp/before/pavsc_ota.spice) <(norm build/xschem/pavsc_ota.spice)

Result: no difference. The .subckt line (port order VDD VSS EN ENB BOOST BOOSTB INP INN OUT
T0 T0B ... T4 T4B CAL IBN IBCN IBCP), the PININFO line and all 47 instances (43 MOS, 4
cparasitic wire loads) with their nets, models and w/l/ng/m are the same.
`python3 -m pytest -q tests/test_schematics.py`: 1 passed.

## Second step: the estimated wire loads removed

The drawn cell loses its four cparasitic wire-load estimates (CW1 20 fF on FA, CW2 20 fF on FB,
CW3 30 fF on OUT, CW4 10 fF on OA): the extracted layout (layout/pavsc_ota.tcl, parasitics = "c")
replaces them, and keeping both would count the wiring twice. The same comparison against the
generated schematic now differs by exactly those four lines and nothing else:

    5,8d4
    < XCW1 FA VSS cparasitic C=20f
    < XCW2 FB VSS cparasitic C=20f
    < XCW3 OUT VSS cparasitic C=30f
    < XCW4 OA VSS cparasitic C=10f

Until signoff/pavsc.toml gives pavsc_ota its layout key, the whole-circuit benches there
simulate this schematic with no wiring load on the OTA (80 fF less than before on FA, FB, OA and
OUT together).
