* ==================================================================================================
* bench/buf_loop.sp
* Loop gain of the buffer at 2 and 8 pF
* ==================================================================================================
* Inject one buffer at a time. INM is a gate, so the Norton current across RT gives
* T = -V(OUT)/V(INM).

* ---- Bandgap and two buffers ---------------------------------------------------------------------
VDD  vdd 0   {vdd}
VEN  en  0   {vdd}
VENB enb 0   0
XBG  vdd 0   en enb vbg ibp pavsc_bandgap
XBA  vdd 0   en vbg vba ibp pavsc_buffer
XSAN vba en  bpa 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSAP vba enb bpa vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XCWA vba 0   cparasitic C=50f
* 2 pF, code 0
XCSA bpa 0   cap_cmim   w=36.5u l=36.5u m=1
XBB  vdd 0   en         vbg vbb ibp pavsc_buffer
XSBN vbb en  bpb        0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSBP vbb enb bpb        vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XCWB vbb 0   cparasitic C=50f
* 8 pF, code 15
XCSB bpb 0 cap_cmim w=73u l=73u m=1

* ---- Injection -----------------------------------------------------------------------------------
IINJA vba xba.inm DC 0 AC 1u
IINJB vbb xbb.inm DC 0 AC 0
.include $ROOT/bench/bg_op.inc
* the buffer's nodes, running
.nodeset v(xba.xa)=0.9 v(xba.t)=1.95 v(vba)=1.205 v(bpa)=1.205
+ v(xbb.xa)=0.9 v(xbb.t)=1.95 v(vbb)=1.205 v(bpb)=1.205
.option reltol=1e-4

* ---- Analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
op
let off_mv = (v(vbb) - v(vbg)) * 1e3
echo "offset_mv = $&off_mv"
ac dec 40 10 100meg
let ta = -v(vba)/v(xba.inm)
let tadb = db(ta)
let taph = 180/PI*cph(ta)
meas ac ugfa when tadb=0 cross=1
meas ac pha find taph at=ugfa
let pm2a = 180 + pha
let ugf2a = ugfa/1e3
set pm2v = "$&pm2a"
set ugf2v = "$&ugf2a"
alter @IINJA[acmag]=0
alter @IINJB[acmag]=1u
ac dec 40 10 100meg
let tb = -v(vbb)/v(xbb.inm)
let tbdb = db(tb)
let tbph = 180/PI*cph(tb)
meas ac ugfb when tbdb=0 cross=1
meas ac phb find tbph at=ugfb
meas ac a0b find tbdb at=10
let pm2 = $pm2v
let pm8 = 180 + phb
let ugf2_khz = $ugf2v
let ugf8_khz = ugfb/1e3
echo "pm_2p_deg = $&pm2"
echo "pm_8p_deg = $&pm8"
echo "ugf_2p_khz = $&ugf2_khz"
echo "ugf_8p_khz = $&ugf8_khz"
echo "a0_db = $&a0b"
.endc
.end
