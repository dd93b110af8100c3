* model_sample: V_BG and the buffer's offset as the C_S bits sample them, for the real-number model.
* The bandgap and buffer woken twice as in the steady period (enable for 16 clocks of 50: on at 2 us
* and at 52 us), the buffer driving the five C_S bits (code 15, the heaviest load) through
* pavsc_switches onto pavsc_caparray: s4 holds the bottom plates at VSS while asleep and opens with
* the wake, s1 closes a clock later and opens with the enable; X is held at VSS by s2, and C_A's
* plate by s5 and s6, as before a freeze. The switches' gates stand for the level shifters: ideal
* sources at VSS or VDD, 20 ns edges, 2 kOhm.
* Figures, at the second wake's freeze (clock 15, 67.01 us, when s2 opens and X keeps the charge
* that the plates then hold): vbg_v = V(VBG); vosb_v = V(BP4) - V(VBG), the bottom plates' error
* against V_BG (the buffer's offset and its settling, and s1's drop), the buffer's part of V_B.
VDD vdd 0 {vdd}
* enables: on 2-18 us and 52-68 us
VEN en0 0 PWL(0 0 2u 0 2.02u {vdd} 18u {vdd} 18.02u 0 52u 0 52.02u {vdd} 68u {vdd} 68.02u 0)
VENB enb0 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 18u 0 18.02u {vdd} 52u {vdd} 52.02u 0 68u 0 68.02u {vdd})
REN en0 en 2k
RENB enb0 enb 2k
* s1 closed 3-18 us and 53-68 us (S1, S1B); s4 open 2-39 us and 52-89 us
VS1 s10 0 PWL(0 0 3u 0 3.02u {vdd} 18u {vdd} 18.02u 0 53u 0 53.02u {vdd} 68u {vdd} 68.02u 0)
VS1B s1b0 0 PWL(0 {vdd} 3u {vdd} 3.02u 0 18u 0 18.02u {vdd} 53u {vdd} 53.02u 0 68u 0 68.02u {vdd})
VS4 s40 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 39u 0 39.02u {vdd} 52u {vdd} 52.02u 0)
RS1 s10 s1 2k
RS1B s1b0 s1b 2k
RS4 s40 s4 2k
* s2, s5, s6 closed; s3 open
VHI hi 0 {vdd}
VLO lo 0 0
* V_REF held on C_L (s3 open)
VREF vref 0 2.4
XBG vdd 0 en enb vbg ibp pavsc_bandgap
XBUF vdd 0 en vbg vb ibp pavsc_buffer
xcp_vb vb 0 cparasitic c=50f
xsw bp0 bp1 bp2 bp3 bp4 vb x out outa vref vdd 0
+ s1 s1 s1 s1 s1 s1b s1b s1b s1b s1b
+ s4 s4 s4 s4 s4 hi hi hi lo lo hi pavsc_switches
xarr bp0 bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vbg) v(bp4) v(vb)
tran 10n 68u 0 20n
meas tran vbg_f find v(vbg) at=67.01u
meas tran bp_f find v(bp4) at=67.01u
let vbg_v = vbg_f
let vosb_v = bp_f - vbg_f
echo "vbg_v = $&vbg_v"
echo "vosb_v = $&vosb_v"
.endc
.end
