* cal_decision: one trim decision of the calibration, +-0.25 mV about the OTA's own null (G4)
* The OTA (trim at mid-code 16, calibration cell off, normal bias) with its bias, open loop as in
* calibration, its OUT read by pavsc_lvldn with the auto-zero switch driven like the controller's
* AZ through a level shifter (VDD level, 20 ns edges, 2 kOhm).
* 1) .op: a replica lvldn with AZ on gives the trip point V_M; the OTA is then closed through a
*    DC-only return (a 1e12 H choke fed with OUT - V_M) and X settles at the OTA's null, the input
*    that holds OUT still at V_M. X carries 12 pF (C_X, which s2 holds in calibration), so it keeps
*    that value through the transients (the choke passes nothing in microseconds).
* 2) two transients, each starting from that operating point, INP stepped at 0.5 us to +0.25 mV
*    and to -0.25 mV from the null: AZ holds OUT at V_M to 1 us, is released, and CMP is read 6 us
*    later (the synchroniser's first flop samples it
*    about 6 us after the release). cmp_pos_frac = V(CMP)/VDDL for +0.25 mV (must be high) and
*    cmp_neg_frac for -0.25 mV (must be low). out_pos_v, out_neg_v: OUT at that time.
.param vddl=1.2
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VEN en 0 {vdd}
VENB enb 0 0
VHI thi 0 {vdd}
VLO tlo 0 0
XB vdd 0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR 0 0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
XO vdd 0 en enb tlo thi inp x out tlo thi tlo thi tlo thi tlo thi thi tlo tlo ibota ibcn ibcp pavsc_ota
* the switches' junctions and route on OUT (s5, s6, s3), as in pavsc_pga
XCO out 0 cparasitic C=100f
XCX x 0 cap_cmim w=89.4u l=89.4u
EDC xdc 0 out vset 1
LDC xdc x 1e12
VSET vset 0 0.6
VINP inp 0 pwl(0 0 0.5u 0 0.51u 0.25m)
* AZ: on, then released at 1 us
VAZ az0 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
RAZ az0 az 2k
XDN vddl 0 out cmp az pavsc_lvldn
XCW cmp 0 cparasitic C=5f
* replica with AZ held on: its input rests at the trip point
XREP vddl 0 rin rout vdd pavsc_lvldn
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=0.6
.control
set num_threads=1
option method=gear reltol=1e-4
op
let vm = v(rin)
echo "vm_v = $&vm"
alter vset dc = $&vm
op
let vnull = v(x)*1e3
echo "null_mv = $&vnull"
tran 10n 10u
meas tran cpos find v(cmp) at=7u
meas tran opos find v(out) at=7u
let cmp_pos_frac = cpos/v(vddl)[0]
echo "cmp_pos_frac = $&cmp_pos_frac"
echo "out_pos_v = $&opos"
alter @vinp[pwl] = [ 0 0 0.5e-6 0 0.51e-6 -0.25e-3 ]
tran 10n 10u
meas tran cneg find v(cmp) at=7u
meas tran oneg find v(out) at=7u
let cmp_neg_frac = cneg/v(vddl)[0]
echo "cmp_neg_frac = $&cmp_neg_frac"
echo "out_neg_v = $&oneg"
.endc
.end
