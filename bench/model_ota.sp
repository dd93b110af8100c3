* ==================================================================================================
* bench/model_ota.sp
* OTA gain, offset, trim step and calibration shift
* ==================================================================================================
* Close the OTA through a DC-only choke from OUT to X, so that OUT sits at VSET with X at the
* null. The model takes V(X) = vos + vtrim (t - 16) - V(OUT)/a0 at trim code t.

* ---- OTA with its bias, normal bias --------------------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 1.2
VEN  en   0 {vdd}
VENB enb  0 0
VHI  thi  0 {vdd}
VLO  tlo  0 0
VSET set  0 2.45
XB   vdd  0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR   0    0 0 0 0 tlo thi tlo thi 0 ibrmp pavsc_rampsink
* trim bits and CAL
VT0  t0  0 0
VT0B t0b 0 {vdd}
VT1  t1  0 0
VT1B t1b 0 {vdd}
VT2  t2  0 0
VT2B t2b 0 {vdd}
VT3  t3  0 0
VT3B t3b 0 {vdd}
VT4  t4  0 {vdd}
VT4B t4b 0 0
VCAL cal 0 0
XO   vdd 0 en enb tlo thi 0 x out t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b cal ibota ibcn ibcp pavsc_ota
EDC  xdc 0 out set 1
LDC  xdc x 1e12
* load in amplify, C_A and C_X
XCA out x cap_cmim w=51.6u l=51.6u
XCX x   0 cap_cmim w=72.98u l=72.98u
* replica at its trip point
XREP vddl 0 rin rout vdd pavsc_lvldn
.nodeset v(xb.vbn)=0.55 v(xb.vbp)=2.6 v(out)=2.45

* ---- Operating points ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
* Carry results from one op to the next as strings, because each op opens a new plot.
* trim 16 at OUT = 2.45 and 2.35 V
op
set vxhi = "$&v(x)"
set vm = "$&v(rin)"
alter vset dc = 2.35
op
let a0 = 0.1/(v(x) - $vxhi)
let vos = $vxhi + 2.45/a0
set a0v = "$&a0"
set vosv = "$&vos"
* trim 20
alter vset dc = 2.4
alter vt2 dc = $&v(thi)
alter vt2b dc = 0
op
set vx20 = "$&v(x)"
* trim 12
alter vt4 dc = 0
alter vt4b dc = $&v(thi)
alter vt3 dc = $&v(thi)
alter vt3b dc = 0
op
let vtrim = ($vx20 - v(x))/8
set vtrimv = "$&vtrim"
* trim 16, calibration cell on, OUT at V_M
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
