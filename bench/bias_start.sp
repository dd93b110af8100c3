* ==================================================================================================
* bench/bias_start.sp
* Bias wake-up from EN, with its loads
* ==================================================================================================
* Give the bias and the ramp reference a supply of their own, so that i(VDDB) is their whole
* current.
.param vddl=1.2
VDDB vddb 0   {vdd}
VDDO vddo 0   {vdd}
VEN  ens  0   pulse(0 {vdd} 1u 10n 10n 1 2)
VENB enbs 0   pulse({vdd} 0 1u 10n 10n 1 2)
REN  ens  en  1k
RENB enbs enb 1k
VLO  lo   0   0
VHI  hi   0   {vdd}
XB   vddb 0   en enb ibota ibcn ibcp ibrmp pavsc_ibias
XRR  vddb 0   en enb ibrmp ibrr pavsc_rampref
VIR  ibrr ibr 0
XR   0    0   0 0 0 lo hi lo hi 0 ibr pavsc_rampsink
XO   vddo 0   en enb lo hi 0 out out lo hi lo hi lo hi lo hi hi lo 0 ibota ibcn ibcp pavsc_ota
XCO  out  0   cparasitic C=0.3p

* ---- Wake time and currents ----------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n 20u 0 5n
let ib = -i(vddb)
meas tran ioff avg ib from=0.5u to=0.95u
meas tran ifin avg ib from=18u to=20u
let ibias_ua = ifin*1e6
let ioff_na = ioff*1e9
let outside = abs(ib - ifin) gt (0.01*ifin)
let tlast = vecmax(time*outside)
let wake_us = (tlast - 1u)*1e6
echo "ibias_ua = $&ibias_ua"
echo "ioff_na = $&ioff_na"
echo "wake_us = $&wake_us"
let io = -i(vddo)
meas tran iota avg io from=18u to=20u
let iota_ua = iota*1e6
echo "iota_ua = $&iota_ua"
meas tran iooff avg io from=0.5u to=0.95u
let iota_off_na = iooff*1e9
echo "iota_off_na = $&iota_off_na"
let ir = i(vir)
meas tran irfin avg ir from=18u to=20u
let ibr_na = irfin*1e9
let routside = abs(ir - irfin) gt (0.01*irfin)
let ibrwake_us = (vecmax(time*routside) - 1u)*1e6
echo "ibr_na = $&ibr_na"
echo "ibrwake_us = $&ibrwake_us"
.endc
.end
