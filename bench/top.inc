* The whole pavsc circuit from enable, included by the top15 and top0 benches (each sets .param
* code, code_to and tstep, and echoes the code) and by the code-step benches. Transistors
* everywhere but the controller, which runs in Icarus through d_cosim, bridged at VDDL with real
* edges and 2 kOhm. The clock has 5 ns edges through 50 Ohm. Reset is released at 3 us, after the
* supplies are up, and the circuit enabled at 5 us; each bench sets the run's length.
* KLU, the sparse solver for large transient runs: 2.3 times as fast at slow_cold as the default
* one, for the same figures within 0.1 mV (note "Sign-off time of the whole-circuit runs"); never
* for .noise, which it breaks.
.option klu
.include $ROOT/spice/pavsc_pga.spice
.include $ROOT/spice/pavsc_top.spice
.include $ROOT/spice/pavsc_ctrl_cosim.spice

* Power-up: both supplies ramp from 0 V in 2 us, so the run starts from an all-zero operating
* point (the off bandgap's HBTs have no operating point of their own at slow_cold).
vdd vdd 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 3u 0 3.005u {vddl})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 5u 0 5.005u {vddl})
ren en_s en 1k
* The code pins: code until tstep, then code_to (both set by the bench; the top benches hold one
* code, the code-step benches change it in sleep), 5 ns edges.
.func codebit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vc0 code0 0 pwl(0 {vddl*codebit(code,0)} {tstep} {vddl*codebit(code,0)} {tstep+5n} {vddl*codebit(code_to,0)})
vc1 code1 0 pwl(0 {vddl*codebit(code,1)} {tstep} {vddl*codebit(code,1)} {tstep+5n} {vddl*codebit(code_to,1)})
vc2 code2 0 pwl(0 {vddl*codebit(code,2)} {tstep} {vddl*codebit(code,2)} {tstep+5n} {vddl*codebit(code_to,2)})
vc3 code3 0 pwl(0 {vddl*codebit(code,3)} {tstep} {vddl*codebit(code,3)} {tstep+5n} {vddl*codebit(code_to,3)})

xdut vdd vddl 0 vref en_bg en_ota boost ramp slow s1_0 s1_1 s1_2 s1_3 s1_4
+ s4_0 s4_1 s4_2 s4_3 s4_4 s2 s5 s6 s3 t0 t1 t2 t3 t4 cmp az pavsc_top
xctrl clk rst_n en code0 code1 code2 code3 cmp az en_bg en_ota boost ramp slow s1_0 s1_1 s1_2 s1_3 s1_4
+ s4_0 s4_1 s4_2 s4_3 s4_4 s2 s5 s6 s3 t0 t1 t2 t3 t4 ready pavsc_ctrl_cosim

* The next stage's gate on VREF: 0.5 pF of sg13_hv_nmos gate (10 x 10 um)
xgate 0 vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
