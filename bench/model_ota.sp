* model_ota: the OTA's gain, offset, trim step and calibration shift for the real-number model.
* The OTA with its bias (and the ramp sink as the bias's other load), normal bias, its operating
* point closed by a DC-only return from OUT to X (a 1e12 H choke fed with OUT - VSET), so OUT sits at
* VSET with X at the OTA's null. X is the inverting input; the model writes
*     V(X) = v_off(t) - V(OUT)/a0,   v_off(t) = vos + vtrim*(t - 16)   (trim code t)
* Operating points:
*   trim 16, calibration cell off, OUT = 2.35 and 2.45 V (code 15's level): a0 and vos;
*   trim 12 and 20 at OUT = 2.4 V: vtrim, the mean step over those eight codes;
*   trim 16 with the calibration cell on, OUT at the comparator shifter's trip point V_M (a replica
*   pavsc_lvldn with AZ on), as the search sees it: vcal = V(X) - vos, the decision's null against
*   amplify's (it holds the cell's shift and the gain term at V_M).
* Figures: a0, vos_v, vtrim_v, vcal_v, vm_v.
VDD vdd 0 {vdd}
VDDL vddl 0 1.2
VEN en 0 {vdd}
VENB enb 0 0
VHI thi 0 {vdd}
VLO tlo 0 0
VSET set 0 2.45
XB vdd 0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR 0 0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
* trim bits (T0..T4) and their complements; CAL
VT0 t0 0 0
VT0B t0b 0 {vdd}
VT1 t1 0 0
VT1B t1b 0 {vdd}
VT2 t2 0 0
VT2B t2b 0 {vdd}
VT3 t3 0 0
VT3B t3b 0 {vdd}
VT4 t4 0 {vdd}
VT4B t4b 0 0
VCAL cal 0 0
XO vdd 0 en enb tlo thi 0 x out t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b cal ibota ibcn ibcp pavsc_ota
EDC xdc 0 out set 1
LDC xdc x 1e12
* the OTA's load in amplify: C_A and the array's C_X (no effect on a DC point)
XCA out x cap_cmim w=51.6u l=51.6u
XCX x 0 cap_cmim w=72.98u l=72.98u
* replica comparator shifter with AZ on: its input rests at the trip point
XREP vddl 0 rin rout vdd pavsc_lvldn
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=2.45
.control
set num_threads=1
option method=gear reltol=1e-4
* each op opens a new plot: results are carried from one to the next as strings
op
set vxhi = "$&v(x)"
set vm = "$&v(rin)"
alter vset dc = 2.35
op
let a0 = 0.1/(v(x) - $vxhi)
let vos = $vxhi + 2.45/a0
set a0v = "$&a0"
set vosv = "$&vos"
* trim 20: T4 and T2
alter vset dc = 2.4
alter vt2 dc = $&v(thi)
alter vt2b dc = 0
op
set vx20 = "$&v(x)"
* trim 12: T3 and T2
alter vt4 dc = 0
alter vt4b dc = $&v(thi)
alter vt3 dc = $&v(thi)
alter vt3b dc = 0
op
let vtrim = ($vx20 - v(x))/8
set vtrimv = "$&vtrim"
* trim 16 with the calibration cell on, OUT at V_M
alter vt2 dc = 0
alter vt2b dc = $&v(thi)
alter vt3 dc = 0
alter vt3b dc = $&v(thi)
alter vt4 dc = $&v(thi)
alter vt4b dc = 0
alter vcal dc = $&v(thi)
alter vset dc = $vm
op
let vcal = v(x) - $vosv
echo "a0 = $a0v"
echo "vos_v = $vosv"
echo "vtrim_v = $vtrimv"
echo "vcal_v = $&vcal"
echo "vm_v = $vm"
.endc
.end
