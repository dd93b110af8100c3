* ==================================================================================================
* bench/model_freeze.sp
* Fixed charge that the freeze leaves on X
* ==================================================================================================
* VB and OUT are ideal, so the plates hold exactly 1.2 V at the freeze, and the characteriser sets
* VOUT to C_S(15)/C_A x 1.2 V so that X stays near 0 V. X keeps its charge from the freeze on, so
* (C_S + C_A + C_PX) V(X) - C_A VOUT = -C_S(15) 1.2 V + qfix gives qfix from vx_v.

* ---- Sample and freeze at code 15 ----------------------------------------------------------------
.param vddl=1.2
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VB   vb   0 PWL(0 1.2 19u 1.2 29u 0)
VOUT out  0 PWL(0 0 19u 0 29u {vout})
VREF vref 0 2.4
* s1 closed 3-31 us, s4 open 2-30 us, s3 open
VS1  s10  0   PWL(0 0 3u 0 3.02u {vdd} 31u {vdd} 31.02u 0)
VS1B s1b0 0   PWL(0 {vdd} 3u {vdd} 3.02u 0 31u 0 31.02u {vdd})
VS4  s40  0   PWL(0 {vdd} 2u {vdd} 2.02u 0 30u 0 30.02u {vdd})
RS1  s10  s1  2k
RS1B s1b0 s1b 2k
RS4  s40  s4  2k
VHI  hi   0   {vdd}
VLO  lo   0   0
* s2, s5 and s6 through the macro's shifters
VC2   c2  0    PWL(0 {vddl} 17u {vddl} 17.005u 0)
VC5   c5  0    PWL(0 {vddl} 16u {vddl} 16.005u 0)
VC6   c6  0    PWL(0 {vddl} 14u {vddl} 14.005u 0 18u 0 18.005u {vddl})
xl_s2 vdd vddl 0 c2 h_s2 hb_s2 pavsc_lvlup
xl_s5 vdd vddl 0 c5 h_s5 hb_s5 pavsc_lvlup
xl_s6 vdd vddl 0 c6 h_s6 hb_s6 pavsc_lvlup
xsw   bp0 bp1  bp2 bp3 bp4 vb x out outa vref vdd 0
+ s1 s1 s1 s1 s1 s1b s1b s1b s1b s1b
+ s4 s4 s4 s4 s4 h_s2 h_s5 h_s6 hb_s6 lo hi pavsc_switches
xarr bp0 bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray
* X's wire to the OTA
xcp_x x 0 cparasitic c=30f

* ---- V(X) at 34 us -------------------------------------------------------------------------------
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
