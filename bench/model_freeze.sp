* model_freeze: the fixed charge that the freeze leaves on X, for the real-number model.
* pavsc_switches and pavsc_caparray through one steady period's sample and freeze at code 15, the
* switches that touch C_A and X (s2, s5, s6) driven by pavsc_lvlup from 1.2 V edges as in the
* macro, the others by ideal sources (20 ns edges, 2 kOhm). VB is an ideal 1.2 V, so the plates
* hold exactly 1.2 V when X freezes; OUT is an ideal source, 0 V until C_A joins it again.
*   2 us s4 opens, 3 us s1 closes; 14 us s6 opens, 16 us s5 opens, 17 us s2 opens (the freeze),
*   18 us s6 closes; 19-29 us VB falls to 0 while OUT rises to VOUT (set by the model's
*   characteriser to C_S(15)/C_A x 1.2 V from the array's own capacitances, so X stays near 0 V);
*   30 us s4 closes, 31 us s1 opens; V(X) is read at 34 us.
* X's charge is kept from the freeze on, so
*     (C_S(total) + C_A + C_PX) V(X) - C_A VOUT = -C_S(15) 1.2 V + qfix
* and the characteriser takes qfix from vx_v with the array's capacitances (model_array).
* Figure: vx_v.
.param vddl=1.2
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VB vb 0 PWL(0 1.2 19u 1.2 29u 0)
VOUT out 0 PWL(0 0 19u 0 29u {vout})
VREF vref 0 2.4
* s1 closed 3-31 us; s4 open 2-30 us; s3 open
VS1 s10 0 PWL(0 0 3u 0 3.02u {vdd} 31u {vdd} 31.02u 0)
VS1B s1b0 0 PWL(0 {vdd} 3u {vdd} 3.02u 0 31u 0 31.02u {vdd})
VS4 s40 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 30u 0 30.02u {vdd})
RS1 s10 s1 2k
RS1B s1b0 s1b 2k
RS4 s40 s4 2k
VHI hi 0 {vdd}
VLO lo 0 0
* s2, s5, s6 from the controller's 1.2 V edges (5 ns) through the macro's level shifters
VC2 c2 0 PWL(0 {vddl} 17u {vddl} 17.005u 0)
VC5 c5 0 PWL(0 {vddl} 16u {vddl} 16.005u 0)
VC6 c6 0 PWL(0 {vddl} 14u {vddl} 14.005u 0 18u 0 18.005u {vddl})
xl_s2 vdd vddl 0 c2 h_s2 hb_s2 pavsc_lvlup
xl_s5 vdd vddl 0 c5 h_s5 hb_s5 pavsc_lvlup
xl_s6 vdd vddl 0 c6 h_s6 hb_s6 pavsc_lvlup
xsw bp0 bp1 bp2 bp3 bp4 vb x out outa vref vdd 0
+ s1 s1 s1 s1 s1 s1b s1b s1b s1b s1b
+ s4 s4 s4 s4 s4 h_s2 h_s5 h_s6 hb_s6 lo hi pavsc_switches
xarr bp0 bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray
* X's wire to the OTA, as in pavsc_pga
xcp_x x 0 cparasitic c=30f
.control
set num_threads=1
option method=gear reltol=1e-4
save v(x) v(outa)
tran 10n 34u 0 20n
meas tran vx_f find v(x) at=34u
let vx_v = vx_f
echo "vx_v = $&vx_v"
.endc
.end
