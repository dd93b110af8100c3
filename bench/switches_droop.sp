* pavsc switches_droop: V_REF held on C_L by pavsc_switches alone through one 50 us sleep.
* C_L = 50 pF: ten cap_cmim of 57.7 x 57.7 um (as in spice/pavsc_top.spice), precharged to 2.4 V
* (code 15) on VREF. The hold switch s3 is open throughout; at 0.2 us the cell enters sleep:
* s2, s5 and every s4 close, so OUT (left at 2.4 V by the refresh) falls to 0 and stays there.
* s1 stays open; s6 stays closed as in the macro (architecture: open only in calibration), which
* keeps OUTA with OUT. The gates stand for the level shifters outside the cell: ideal sources at
* VSS or VDD with 5 ns edges, each through 2 kOhm. VB (the buffer, off) is held at 0 V; BP0..BP4
* and X are held only by the switches.
* Figure: droop_uv = |V(VREF) at 1 us - V(VREF) at 51 us|, in uV (row: at most 500).
vdd vdd 0 {vdd}
vvb vb 0 0
* open: s1 (S1_k low, S1B_k high), s3 (S3 low, S3B high)
vlo lo 0 0
vhi hi 0 {vdd}
rlo lo gl 2k
rhi hi gh 2k
* closed from the start: s6
rs6 hi s6 2k
rs6b lo s6b 2k
* closing at 0.2 us: s2, s5, s4_0..4 (VSS to VDD, 5 ns edge)
vsl sl 0 pwl(0 0 0.2u 0 0.205u {vdd})
rs2 sl s2 2k
rs5 sl s5 2k
rs40 sl s40 2k
rs41 sl s41 2k
rs42 sl s42 2k
rs43 sl s43 2k
rs44 sl s44 2k
xsw bp0 bp1 bp2 bp3 bp4 vb x out outa vref vdd 0
+ gl gl gl gl gl gh gh gh gh gh
+ s40 s41 s42 s43 s44 s2 s5 s6 s6b gl gh pavsc_switches
xcl0 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl1 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl2 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl3 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl4 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl5 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl6 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl7 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl8 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl9 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ic v(vref)=2.4 v(out)=2.4 v(outa)=2.4

.control
save v(vref) v(out)
tran 50n 51u
meas tran v_start find v(vref) at=1u
meas tran v_end find v(vref) at=51u
meas tran out_end find v(out) at=51u
let droop_uv = abs(v_start - v_end)*1e6
echo "droop_uv = $&droop_uv"
.endc
.end
