# The switches as a leaf cell (pavsc_switches)

**Change:** the sampling, reset and hold switches (s1_k transmission gates, s4_k, s2, s5, the s6
and s3 transmission gates) moved out of spice/pavsc_pga.spice into the drawn schematic
xschem/pavsc_switches.sch, so that the drawn core is made of leaf cells (architecture, "Layout of
the core"). Every device keeps its name, size and reason; pavsc_pga instantiates the cell as xsw
with the ports BP0..BP4 VB X OUT OUTA VREF VDD VSS and the gate pairs. The inter-cell wire
estimates xcp_out and xcp_x stay in pavsc_pga.

**Check that nothing moved:** the pga was flattened through every level (each device as its model,
its nets and its parameters) from the old spice/pavsc_pga.spice and from the new one with the
netlist that `make netlists` writes of the new cell. Both give the same 136 devices, with equal
nets and sizes. The cell is in [library] cells of signoff/pavsc.toml and in the tc bench's cell
list, which runs the whole circuit (bench/top.inc includes the pga); the noise bench draws its own
s6 and s3 devices and does not use the pga, so its list is unchanged.

**Run:** `signoff sim signoff/pavsc.toml droop --corner fast_hot` on the schematic: droop_uv = 3
(row: at most 500), the figure that the architecture's Budgets section records for the schematic.
Once the switches and the array were drawn and signoff/pavsc.toml took their extracted netlists
(note "The drawn core, first two cells: what failed and how it was fixed"), the same run gave
droop_uv = 3 again.
