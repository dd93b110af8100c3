* ==================================================================================================
* bench/model_sample.sp
* V_BG and the buffer's part of V_B at the freeze
* ==================================================================================================
* Read both at the second wake's freeze, 69.01 us, when s2 opens. vosb_v = V(BP4) - V(VBG) holds the
* buffer's offset and settling and s1's drop.

* ---- Two wakes of the steady period, code 15 -----------------------------------------------------
VDD vdd 0 {vdd}
* enables on 2-20 us and 52-70 us
VEN  en0  0   PWL(0 0 2u 0 2.02u {vdd} 20u {vdd} 20.02u 0 52u 0 52.02u {vdd} 70u {vdd} 70.02u 0)
VENB enb0 0   PWL(0 {vdd} 2u {vdd} 2.02u 0 20u 0 20.02u {vdd} 52u {vdd} 52.02u 0 70u 0 70.02u {vdd})
REN  en0  en  2k
RENB enb0 enb 2k
* s1 closed 3-20 us and 53-70 us, s4 open 2-39 us and 52-89 us
VS1  s10  0   PWL(0 0 3u 0 3.02u {vdd} 20u {vdd} 20.02u 0 53u 0 53.02u {vdd} 70u {vdd} 70.02u 0)
VS1B s1b0 0   PWL(0 {vdd} 3u {vdd} 3.02u 0 20u 0 20.02u {vdd} 53u {vdd} 53.02u 0 70u 0 70.02u {vdd})
VS4  s40  0   PWL(0 {vdd} 2u {vdd} 2.02u 0 39u 0 39.02u {vdd} 52u {vdd} 52.02u 0)
RS1  s10  s1  2k
RS1B s1b0 s1b 2k
RS4  s40  s4  2k
* s2, s5 and s6 closed, s3 open
VHI hi 0 {vdd}
VLO lo 0 0
* V_REF held on C_L
VREF   vref 0   2.4
XBG    vdd  0   en         enb vbg ibp pavsc_bandgap
XBUF   vdd  0   en         vbg vb ibp pavsc_buffer
xcp_vb vb   0   cparasitic c=50f
xsw    bp0  bp1 bp2        bp3 bp4 vb x out outa vref vdd 0
+ s1 s1 s1 s1 s1 s1b s1b s1b s1b s1b
+ s4 s4 s4 s4 s4 hi hi hi lo lo hi pavsc_switches
xarr bp0 bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray

* ---- Freeze --------------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vbg) v(bp4) v(vb)
tran 10n 70u 0 20n
meas tran vbg_f find v(vbg) at=69.01u
meas tran bp_f find v(bp4) at=69.01u
let vbg_v = vbg_f
let vosb_v = bp_f - vbg_f
echo "vbg_v = $&vbg_v"
echo "vosb_v = $&vosb_v"
.endc
.end
