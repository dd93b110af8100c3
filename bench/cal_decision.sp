* ==================================================================================================
* bench/cal_decision.sp
* One trim decision, 0.25 mV about the null
* ==================================================================================================
* Close the OTA at the comparator's trip point V_M through a DC-only choke, so that X rests at the
* null. X carries the 12 pF that s2 holds in calibration, so it keeps that value through the
* transients. Read CMP 6 us after the auto-zero is released, when the synchroniser samples it.

* ---- OTA, bias and comparator shifter ------------------------------------------------------------
.param vddl=1.2
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VEN  en   0 {vdd}
VENB enb  0 0
VHI  thi  0 {vdd}
VLO  tlo  0 0
XB   vdd  0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR   0    0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
XO   vdd  0 en enb tlo thi inp x out tlo thi tlo thi tlo thi tlo thi thi tlo tlo ibota ibcn ibcp pavsc_ota
* junctions and route of s5, s6 and s3
XCO  out  0 cparasitic C=100f
XCX  x    0 cap_cmim w=89.4u l=89.4u
EDC  xdc  0 out vset 1
LDC  xdc  x 1e12
VSET vset 0 0.6
VINP inp  0 pwl(0 0 0.5u 0 0.51u 0.25m)
* auto-zero released at 1 us
VAZ az0  0  pwl(0 {vdd} 1u {vdd} 1.02u 0)
RAZ az0  az 2k
XDN vddl 0  out cmp az pavsc_lvldn
XCW cmp  0  cparasitic C=5f
* replica at its trip point
XREP vddl 0 rin rout vdd pavsc_lvldn
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=0.6

* ---- Null, then both decisions -------------------------------------------------------------------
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
