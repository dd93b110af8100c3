* ==================================================================================================
* bench/ota_offset.sp
* OTA input offset before calibration, trim 16
* ==================================================================================================
* Close the OTA through a DC-only choke fed with OUT - 1.2 V, so that OUT sits mid-range and the
* offset is -V(X). cal_shift_lsb is read in closed loop at OUT = 1.2 V, not where the search reads.

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
VENB enb 0 0
VHI  thi 0 {vdd}
VLO  tlo 0 0
VSET set 0 1.2
XB   vdd 0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR   0   0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
* trim bits and CAL
VT0  t0  0 0
VT0B t0b 0 {vdd}
VCAL cal 0 0
XO   vdd 0 en enb tlo thi 0 x out t0 t0b tlo thi tlo thi tlo thi thi tlo cal ibota ibcn ibcp pavsc_ota
EDC  xdc 0 out set 1
LDC  xdc x 1e12
* load in amplify, C_A and C_X
XCA out x cap_cmim w=51.6u l=51.6u
XCX x   0 cap_cmim w=72.98u l=72.98u
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=1.2

* ---- Offset, trim step and calibration shift -----------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
op
let offset = -v(x)*1e3
let offset_abs = abs(offset)
let vout = v(out)
echo "out_v = $&vout"
echo "ota_offset_mv = $&offset"
echo "ota_offset_abs_mv = $&offset_abs"
set off16 = "$&offset"
alter vt0 dc = $&v(thi)
alter vt0b dc = 0
op
let off17 = -v(x)*1e3
let lsb = $off16 - off17
echo "lsb_mv = $&lsb"
set lsbv = "$&lsb"
alter vt0 dc = 0
alter vt0b dc = $&v(thi)
alter vcal dc = $&v(thi)
op
let offcal = -v(x)*1e3
let cal_shift_lsb = (offcal - $off16)/$lsbv
echo "cal_shift_lsb = $&cal_shift_lsb"
.endc
.end
