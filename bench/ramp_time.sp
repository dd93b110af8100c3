* ==================================================================================================
* bench/ramp_time.sp
* Ramp sink discharge of BP0, RAMP and SLOW
* ==================================================================================================
* Read ramp_us and slow_us from the RAMP edge to BP0 falling through 10 mV. BP0 is the drawn
* plate, five kit cap_cmim units of 16.3/16.3 um, 2 pF at typical, so the cap corner is in the times.
* The second run sets SLOW with RAMP, as the controller does at start-up.
.param slow=0

* ---- Supplies and enable -------------------------------------------------------------------------
* Give the bias and the ramp reference a supply of their own, so that i(VDDB) is their whole
* current.
VDDB vddb 0   {vdd}
VDDO vddo 0   {vdd}
VEN  ens  0   pulse(0 {vdd} 1u 10n 10n 85u 200u)
VENB enbs 0   pulse({vdd} 0 1u 10n 10n 85u 200u)
REN  ens  en  1k
RENB enbs enb 1k
VLO  lo   0   0
VHI  hi   0   {vdd}

* ---- Bias, OTA load, ramp reference and ramp sink ------------------------------------------------
* zero-volt sources read IBOTA, IBRMP and IBR
XB   vddb 0   en enb ibotab ibcn ibcp ibrmpb pavsc_ibias
VIO  ibotab ibota 0
VIB  ibrmpb ibrmp 0
XO   vddo 0   en enb lo hi 0 out out lo hi lo hi lo hi lo hi hi lo 0 ibota ibcn ibcp pavsc_ota
XCO  out  0   cparasitic C=0.3p
XRR  vddb 0   en enb ibrmp ibrr pavsc_rampref
VIR  ibrr ibr 0
XR   bp0  0   0 0 0 ramp rampb sl slb 0 ibr pavsc_rampsink

* ---- Plate precharged to 1.2 V, released at 4.9 us -----------------------------------------------
VPRE pre  0   1.2
VPG  pg   0   pwl(0 {vdd} 4.9u {vdd} 4.92u 0)
XPRE bp   pg  pre 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCS  bp   0   cap_cmim w=16.3u l=16.3u m=5
VIP  bp   bp0 0

* ---- Ramp from 5 us, 4 us after EN as in STEADY --------------------------------------------------
VRA  ramp  0  pwl(0 0 5u 0 5.02u {vdd})
VRB  rampb 0  pwl(0 {vdd} 5u {vdd} 5.02u 0)
VSL  sl    0  pwl(0 0 5u 0 5.02u {slow*vdd})
VSB  slb   0  pwl(0 {vdd} 5u {vdd} 5.02u {vdd-slow*vdd})

* ---- Measures ------------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v(bp) v(ramp) i(vddb) i(vio) i(vib) i(vir) i(vip)

* bias off and settled, before the ramp
tran 20n 30u 0 20n
let ib = -i(vddb)
let ir = i(vir)
meas tran ioff avg ib from=0.5u to=0.95u
meas tran ion avg ib from=4.5u to=4.9u
meas tran iramp avg ir from=4.5u to=4.9u
meas tran iptat avg i(vib) from=4.5u to=4.9u
meas tran iota avg i(vio) from=4.5u to=4.9u
let ioff_na = ioff*1e9
let ibias_na = ion*1e9
let ibr_na = iramp*1e9
let ibrmp_na = iptat*1e9
let ibota_na = iota*1e9
let outside = (time lt 4.9u) * (abs(ir - iramp) gt (0.01*iramp))
let rampwake_us = (vecmax(time*outside) - 1u)*1e6
echo "ioff_na = $&ioff_na"
echo "ibias_na = $&ibias_na"
echo "ibr_na = $&ibr_na"
echo "ibrmp_na = $&ibrmp_na"
echo "ibota_na = $&ibota_na"
echo "rampwake_us = $&rampwake_us"

* RAMP
meas tran tramp trig v(ramp) val=1 rise=1 targ v(bp) val=10m fall=1
meas tran iplate find i(vip) when v(bp)=0.6 fall=1
let ramp_us = tramp*1e6
let unit_na = iplate*1e9/5
echo "ramp_us = $&ramp_us"
echo "unit_na = $&unit_na"

* SLOW, then EN low at 86 us
alterparam slow=1
reset
tran 20n 90u 0 20n
meas tran tslow trig v(ramp) val=1 rise=1 targ v(bp) val=10m fall=1
meas tran islow find i(vip) when v(bp)=0.6 fall=1
meas tran iend avg i(vddb) from=88u to=90u
let slow_us = tslow*1e6
let slowunit_na = islow*1e9/5
let ioffend_na = -iend*1e9
echo "slow_us = $&slow_us"
echo "slowunit_na = $&slowunit_na"
echo "ioffend_na = $&ioffend_na"
.endc
.end
