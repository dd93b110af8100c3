* ==================================================================================================
* bench/code_step.inc
* Run and records of the code-step benches
* ==================================================================================================
* Print at 100 ns, which is also ngspice's largest step, so that the sleeps go in long steps while
* every clock and switch edge keeps its own breakpoints. Stop at 377 us, 0.5 us past the read
* after the second steady refresh that follows the step's start-up period (s3 opens at 375.5 us).
.control
set num_threads=1
save v(vddl) v(vref) v(xdut.vbg) v(en) v(en_bg) v(s3)
tran 100n 377u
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
