* ==================================================================================================
* bench/bg_loop.sp
* Loop gain of the bandgap's amplifier
* ==================================================================================================
* ---- Bandgap, buffer and C_S = 8 pF --------------------------------------------------------------
VDD  vdd 0   {vdd}
VEN  en  0   {vdd}
VENB enb 0   0
XBG  vdd 0   en enb vbg ibp pavsc_bandgap
XBUF vdd 0   en vbg vb ibp pavsc_buffer
XS1N vb  en  bp 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS1P vb  enb bp vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XCS  bp  0   cap_cmim w=73u l=73u m=1

* ---- Injection -----------------------------------------------------------------------------------
* Break the outer loop at RT with a Norton current, so that the operating point is untouched
* (T = -V(BASE)/V(QB), a few percent off from RA||RB against the bases' impedance).
IINJ xbg.base xbg.qb DC 0 AC 1u
.include $ROOT/bench/bg_op.inc
* the buffer's nodes, running
.nodeset v(xbuf.xa)=0.9 v(xbuf.t)=1.95 v(vb)=1.205 v(bp)=1.205
.option reltol=1e-4

* ---- Analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
op
let vbg_op_v = v(vbg)
echo "vbg_op_v = $&vbg_op_v"
ac dec 40 10 100meg
let t = -v(xbg.base)/v(xbg.qb)
let tdb = db(t)
let tph = 180/PI*cph(t)
meas ac ugf_hz when tdb=0 cross=1
meas ac ph_ugf find tph at=ugf_hz
meas ac a0_db find tdb at=10
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "a0_db = $&a0_db"
.endc
.end
