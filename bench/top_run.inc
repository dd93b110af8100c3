* ==================================================================================================
* bench/top_run.inc
* Run and records of the top benches
* ==================================================================================================
* Print at 100 ns, which is also ngspice's largest step, so that the sleeps go in long steps while
* every clock and switch edge keeps its own breakpoints. Stop at 264 us, 0.5 us past the read
* after the second steady refresh (s3 opens at 262.5 us).
.control
set num_threads=1
save v(vddl) v(vref) v(xdut.vbg) v(xdut.xpga.x) i(vdd) v(en) v(en_bg) v(s2) v(s3) v(t0) v(t1) v(t2) v(t3) v(t4) v(xdut.out) v(xdut.vb) v(s4_0) v(s4_1) v(s4_2) v(s4_3) v(s4_4) v(xdut.xpga.bp0) v(xdut.xpga.bp1) v(xdut.xpga.bp2) v(xdut.xpga.bp3) v(xdut.xpga.bp4)
tran 100n 264u
let vref = v(vref)
let vbg = v(xdut.vbg)
let x = v(xdut.xpga.x)
let idd = -i(vdd)
let en = v(en)
let en_bg = v(en_bg)
let s2 = v(s2)
let s3 = v(s3)
let out = v(xdut.out)
let vb = v(xdut.vb)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
let s4_0 = v(s4_0)
let bp0 = v(xdut.xpga.bp0)
let s4_1 = v(s4_1)
let bp1 = v(xdut.xpga.bp1)
let s4_2 = v(s4_2)
let bp2 = v(xdut.xpga.bp2)
let s4_3 = v(s4_3)
let bp3 = v(xdut.xpga.bp3)
let s4_4 = v(s4_4)
let bp4 = v(xdut.xpga.bp4)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata top.txt vref vbg x idd en en_bg s2 s3 s4_0 s4_1 s4_2 s4_3 s4_4 bp0 bp1 bp2 bp3 bp4 t0 t1 t2 t3 t4 out vb
let vddl_v = v(vddl)[length(v(vddl)) - 1]
echo "vddl = $&vddl_v"
.endc
