* ==================================================================================================
* bench/top.inc
* Whole circuit with its controller and stimulus
* ==================================================================================================
* Use KLU and trapezoidal integration for these long transients only: KLU is 2.3 times as fast
* at slow_cold, and trap takes 15-19% less CPU than gear, for the same figures within a few uV.
* KLU breaks .noise.
.option klu method=trap
.include $ROOT/spice/pavsc_pga.spice
.include $ROOT/spice/pavsc_top.spice
.include $ROOT/spice/pavsc_ctrl_cosim.spice

* ---- Supplies, clock, reset and enable -----------------------------------------------------------
* Ramp both supplies from 0 V, because the off bandgap's HBTs have no operating point of their own
* at slow_cold. Start the clock and release reset once the supplies have settled, so that no
* digital event meets a step that ngspice rejects on the ramp; reset and enable change a quarter
* clock from the edges, and enable is sampled at 5.5 us as before.
vdd  vdd   0     pwl(0 0 2u {vdd})
vddl vddl  0     pwl(0 0 2u {vddl})
vclk clk_s 0     pulse(0 {vddl} 3.5u 5n 5n 495n 1u)
rclk clk_s clk   50
vrst rst_s 0     pwl(0 0 4.25u 0 4.255u {vddl})
rrst rst_s rst_n 1k
ven  en_s  0     pwl(0 0 5.25u 0 5.255u {vddl})
ren  en_s  en    1k

* ---- Code pins -----------------------------------------------------------------------------------
* code until tstep, then code_to
.func codebit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vc0 code0 0 pwl(0 {vddl*codebit(code,0)} {tstep} {vddl*codebit(code,0)} {tstep+5n} {vddl*codebit(code_to,0)})
vc1 code1 0 pwl(0 {vddl*codebit(code,1)} {tstep} {vddl*codebit(code,1)} {tstep+5n} {vddl*codebit(code_to,1)})
vc2 code2 0 pwl(0 {vddl*codebit(code,2)} {tstep} {vddl*codebit(code,2)} {tstep+5n} {vddl*codebit(code_to,2)})
vc3 code3 0 pwl(0 {vddl*codebit(code,3)} {tstep} {vddl*codebit(code,3)} {tstep+5n} {vddl*codebit(code_to,3)})

* ---- Macro and controller ------------------------------------------------------------------------
xdut vdd vddl 0 vref en_bg en_ota boost ramp slow s1_0 s1_1 s1_2 s1_3 s1_4
+ s4_0 s4_1 s4_2 s4_3 s4_4 s2 s5 s6 s3 t0 t1 t2 t3 t4 cmp az pavsc_top
xctrl clk rst_n en code0 code1 code2 code3 cmp az en_bg en_ota boost ramp slow s1_0 s1_1 s1_2 s1_3 s1_4
+ s4_0 s4_1 s4_2 s4_3 s4_4 s2 s5 s6 s3 t0 t1 t2 t3 t4 ready pavsc_ctrl_cosim

* next stage's gate, 0.5 pF
xgate 0 vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
