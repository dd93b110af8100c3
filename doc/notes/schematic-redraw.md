# Six leaf schematics redrawn as circuits: the netlists before and after

**What changed:** pavsc_bandgap, pavsc_buffer, pavsc_ibias, pavsc_rampsink, pavsc_lvlup and
pavsc_lvldn were grids of devices with a label on every pin and no wire (pavsc_ibias and
pavsc_rampsink came from xschem/gen/cells.py). They are now drawn by hand as circuits: VDD at the
top and VSS at the bottom, wires for the local nets, pairs and mirrors side by side, the reason for
each size beside its device. Labels join only the supplies (bodies, substrate pins, off switches),
the ports, and the bias lines and feedback nets that leave their part of the drawing (pavsc_bandgap:
IBP, VCG and the base feed QB; pavsc_ibias: VBP and VBN at the outputs and the start-up;
pavsc_rampsink: IBR, RAMP, SLOW and SLOWB at the gates). xschem/gen/cells.py now writes only
pavsc_ota and pavsc_caparray, which were not touched.

**What was compared:** the netlist of each of the six cells from the grid schematics (commit
b6bca98) against the netlist from the new drawing, device by device: instance name, model, the
nets on each pin in order, and the parameters (order-free, parameter names in lower case), and the
`.subckt` and `*.PININFO` lines, which carry the port order.

**How:** netlists before, at b6bca98, then after, with the project's Makefile:

    mkdir -p ~/.xschem /tmp/schem_before
    make netlists && cp build/xschem/*.spice /tmp/schem_before/     # at b6bca98
    rm -rf build/xschem && make netlists                            # at the new drawing

and the comparison, in bash, from the project's root:

    # One line a device: name, nets and model as written, then its parameters with lower-case names, sorted.
    norm() {
      grep -v '^\*\* sch_path' "$1" | awk '{
        head = ""; n = 0
        for (i = 1; i <= NF; i++) {
          if ($i ~ /=/) { split($i, kv, "="); p[++n] = tolower(kv[1]) "=" kv[2] } else head = head " " $i
        }
        for (i = 2; i <= n; i++) for (j = i; j > 1 && p[j-1] > p[j]; j--) { t = p[j]; p[j] = p[j-1]; p[j-1] = t }
        line = head; for (i = 1; i <= n; i++) line = line " " p[i]
        print substr(line, 2) }' | sort
    }
    for c in bandgap buffer ibias rampsink lvlup lvldn; do
      old=/tmp/schem_before/pavsc_$c.spice new=build/xschem/pavsc_$c.spice
      if diff <(norm $old) <(norm $new) >/dev/null; then r="no difference"; else r=DIFFERENT; fi
      echo "pavsc_$c: $(grep -c '^X' $old) devices before, $(grep -c '^X' $new) after; $(head -2 $new | tail -1); $r"
    done

A netlist with two pins of one device swapped was reported as different, so the comparison sees
a wire that misses its pin. `cmp` of each pair of files was run as well.

**Result:**

| cell | devices before | after | .subckt ports (unchanged) | difference |
| --- | --- | --- | --- | --- |
| pavsc_bandgap | 52 | 52 | VDD VSS EN ENB VBG IBP | none |
| pavsc_buffer | 9 | 9 | VDD VSS EN IN OUT IB | none |
| pavsc_ibias | 17 | 17 | VDD VSS EN ENB IBOTA IBCN IBCP IBRMP | none |
| pavsc_rampsink | 14 | 14 | BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB VSS IBR | none |
| pavsc_lvlup | 10 | 10 | VDD VDDL VSS IN OUT OUTB | none |
| pavsc_lvldn | 5 | 5 | VDDL VSS IN OUT | none |

The instances keep their order in the files, so each new netlist is also byte for byte the old
one (`cmp` found no difference). Every instance's attribute string is the one it had; no
sg13_hv_nmos or sg13_hv_pmos instance sets as, ad, ps or pd, before or after, and the kit's
subcircuits (sg13g2_moshv_mod.lib) compute them from w and ng when they are 0. The netlists of
pavsc_ota and pavsc_caparray also came out unchanged, and `python3 -m pytest -q
tests/test_schematics.py` passes with the two cells the generator still writes.

**Not run:** no simulation and no sign-off run; the simulated netlists are the same files as
before.
