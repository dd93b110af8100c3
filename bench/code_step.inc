* The code-step benches' run: the code pins step at tstep (165 us, in the first steady sleep after
* the enable's start-up period, which ends near 163 us); the controller samples with the new code
* and runs the start-up period again (about 111 clocks), then two steady refreshes follow (near
* 326 and 376 us). The nodes that pavsc.codestep reads are written to step.txt.
* The print step is also ngspice's largest time step: 100 ns lets the sleeps go in long steps,
* while every clock and switch edge still gets its own breakpoints (10 ns took 1.7 times as long
* for the same figures; note "Sign-off time of the whole-circuit runs").
.control
save v(vddl) v(vref) v(xdut.vbg) v(en) v(en_bg) v(s3)
tran 100n 380u
let vref = v(vref)
let vbg = v(xdut.vbg)
let en = v(en)
let en_bg = v(en_bg)
let s3 = v(s3)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.txt vref vbg en en_bg s3
let vddl_v = v(vddl)[length(v(vddl)) - 1]
echo "vddl = $&vddl_v"
.endc
