* ==================================================================================================
* bench/bg_start.sp
* Bandgap and buffer woken twice
* ==================================================================================================
* Read wake_us from the EN edge to V(VBG) within 0.5 mV of its value at 90 us, the worse of the
* two wakes.

* ---- Stimulus, the wakes of two periods ----------------------------------------------------------
VDD vdd 0 {vdd}
* enables on 2-19 us and 52-92 us
VEN  en0  0   PWL(0 0 2u 0 2.02u {vdd} 19u {vdd} 19.02u 0 52u 0 52.02u {vdd})
VENB enb0 0   PWL(0 {vdd} 2u {vdd} 2.02u 0 19u 0 19.02u {vdd} 52u {vdd} 52.02u 0)
REN  en0  en  2k
RENB enb0 enb 2k
XBG  vdd  0   en enb vbg ibp pavsc_bandgap
XBUF vdd  0   en vbg vb ibp pavsc_buffer
* s1 and s4
XS1N vb en  bp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS1P vb enb bp vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XS4  bp enb 0  0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* C_S = 8 pF, code 15
XCS bp 0 cap_cmim w=73u l=73u m=1
.option method=gear reltol=1e-4

* ---- Measures ------------------------------------------------------------------------------------
.control
set num_threads=1
save v(vbg) v(vb) v(en) i(vdd) v(xbg.c1) v(xbg.ec) v(xbg.c2) v(xbg.e2)
tran 10n 92u 0 20n
let t = time
meas tran vbg2 find v(vbg) at=90u
meas tran vb2 find v(vb) at=90u
* last time outside the band in each window
let w1 = (t gt 2u) * (t lt 19u) * (abs(v(vbg)-vbg2) gt 0.5m) * t
let w2 = (t gt 52u) * (abs(v(vbg)-vbg2) gt 0.5m) * t
let wake1 = (vecmax(w1) - 2.01u) * 1e6
let wake2 = (vecmax(w2) - 52.01u) * 1e6
* Give a bandgap that settles outside 1.0-1.4 V the whole 38 us window, because it did not start
* and its time to a dead level means nothing.
if (vbg2 lt 1.0) | (vbg2 gt 1.4)
  let wake1 = 38
  let wake2 = 38
end
let vce1 = vecmax(v(xbg.c1) - v(xbg.ec))
let vce2 = vecmax(v(xbg.c2) - v(xbg.e2))
let s1 = (t gt 2u) * (t lt 19u) * (abs(v(vb)-vb2) gt 0.3m) * t
let s2 = (t gt 52u) * (abs(v(vb)-vb2) gt 0.3m) * t
let vs1 = (vecmax(s1) - 2.01u) * 1e6
let vs2 = (vecmax(s2) - 52.01u) * 1e6
let vb_settle_us = vs2
if vs1 gt vs2
  let vb_settle_us = vs1
end
* VB against VBG at the freeze, 17 us after the wake, where X samples C_S
meas tran vbg17 find v(vbg) at=69.01u
meas tran vb17 find v(vb) at=69.01u
let vb_err_mv = (vb17 - vbg17) * 1e3
let vbg_v = vbg2
meas tran iav avg i(vdd) from=60u to=90u
meas tran ioff avg i(vdd) from=45u to=51u
let idd_on_ua = -iav * 1e6
let idd_off_na = -ioff * 1e9
echo "vce_q1_v = $&vce1"
echo "vce_q2_v = $&vce2"
echo "wake1_us = $&wake1"
echo "wake2_us = $&wake2"
echo "vbg_v = $&vbg_v"
echo "vb_settle_us = $&vb_settle_us"
echo "vb_err_mv = $&vb_err_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
