* ota_offset: the OTA's input offset before calibration (design review G7), trim at mid-code 16
* The OTA with its bias (and the ramp sink as the bias's other load), normal bias, trim T4 = 1 and
* T3..T0 = 0 (the search's first guess), calibration cell off. The operating point is closed by a
* DC-only return from OUT to X (a 1e12 H choke fed with OUT - 1.2 V), so OUT sits at 1.2 V, mid
* range, with X at the OTA's virtual ground; the input offset is then V(INP) - V(X) = -V(X).
* ota_offset_mv: that offset, signed; ota_offset_abs_mv: its size, which the trim's range
* (31 steps of about 0.5 mV, +-7.75 mV) must cover at every corner and mismatch sample.
* Two more operating points give the trim's step and the calibration cell: lsb_mv, the offset's
* change from code 16 to 17 (signed as ota_offset_mv); cal_shift_lsb, its change when the
* calibration cell is on, in those steps, here with OUT held at 1.2 V in closed loop (the search
* itself runs open loop from the comparator's trip point).
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VHI thi 0 {vdd}
VLO tlo 0 0
VSET set 0 1.2
XB vdd 0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR 0 0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
* trim bits and their complements; CAL
VT0 t0 0 0
VT0B t0b 0 {vdd}
VCAL cal 0 0
XO vdd 0 en enb tlo thi 0 x out t0 t0b tlo thi tlo thi tlo thi thi tlo cal ibota ibcn ibcp pavsc_ota
EDC xdc 0 out set 1
LDC xdc x 1e12
* the OTA's load in amplify: C_A and the array's C_X, as cap_cmim
XCA out x cap_cmim w=51.6u l=51.6u
XCX x 0 cap_cmim w=72.98u l=72.98u
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=1.2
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
