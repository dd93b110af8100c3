* ==================================================================================================
* bench/lvl.sp
* Both level shifters, driven and loaded as in the macro
* ==================================================================================================
* lvldn_ok is 1 when the down-shifter's OUT is below 0.1 VDDL at 0 and 0.4 V, above 0.9 VDDL at
* 2.0 V and VDD, and its VDDL current stays below 100 nA on every plateau.

vdd   vdd   0 {vdd}
vddlu vddlu 0 {vddl}
vddld vddld 0 {vddl}

* ---- pavsc_lvlup, from a logic output with 3 ns edges behind 2 kOhm ------------------------------
vin ina 0     pulse(0 {vddl} 1u 3n 3n 2u 4u)
rin ina in    2k
xup vdd vddlu 0 in out outb pavsc_lvlup
* next stage, 0.5 pF switch gates
xln 0   out  0   0 sg13_hv_nmos w=20u l=5u ng=4 m=1
xlp vdd outb vdd vdd sg13_hv_pmos w=20u l=5u ng=4 m=1

* ---- pavsc_lvldn, from the OTA output behind 20 kOhm ---------------------------------------------
vota ota 0 pwl(0 0 2u 0 2.1u 0.4 4u 0.4 4.1u 2.0 6u 2.0 6.1u {vdd} 8u {vdd} 8.1u 0.4 10u 0.4
+ 10.1u 0 12u 0)
rota ota    dn_in 20k
xdn  vddld  0     dn_in      dn_out 0 pavsc_lvldn
xcw  dn_out 0     cparasitic C=5f

.control
set num_threads=1
tran 1n 12u
* supplies read from their nodes, because .params are not vectors
let vddv = v(vdd)[0]
let vddlv = v(vddlu)[0]
let vh = vddv/2
let vl = vddlv/2
* Preset every measure to a failing value, because a failed measure keeps its old value.
let tin_r = 0
let tin_f = 0
let tout_r = 1
let tout_f = 1
let toutb_r = 1
let toutb_f = 1
meas tran tin_r   when v(in)=vl rise=1
meas tran tin_f   when v(in)=vl fall=1
meas tran tout_r  when v(out)=vh rise=1
meas tran tout_f  when v(out)=vh fall=1
meas tran toutb_f when v(outb)=vh fall=1
meas tran toutb_r when v(outb)=vh rise=1
let dmax = max(vecmax(tout_r - tin_r), vecmax(toutb_f - tin_r))
let dmax = max(dmax, max(vecmax(tout_f - tin_f), vecmax(toutb_r - tin_f)))
let lvlup_delay_ns = dmax * 1e9
meas tran iup_hi avg i(vdd) from=2.5u to=3u
meas tran iup_lo avg i(vdd) from=4.5u to=5u
let lvlup_idd_na = max(abs(iup_hi), abs(iup_lo)) * 1e9
* levels on the plateaus
meas tran v0a  avg v(dn_out) from=1.5u  to=2u
meas tran v04a avg v(dn_out) from=3.5u  to=4u
meas tran v20  avg v(dn_out) from=5.5u  to=6u
meas tran vhi  avg v(dn_out) from=7.5u  to=8u
meas tran v04b avg v(dn_out) from=9.5u  to=10u
meas tran v0b  avg v(dn_out) from=11.5u to=12u
meas tran i0a  avg i(vddld) from=1.5u  to=2u
meas tran i04a avg i(vddld) from=3.5u  to=4u
meas tran i20  avg i(vddld) from=5.5u  to=6u
meas tran ihi  avg i(vddld) from=7.5u  to=8u
meas tran i04b avg i(vddld) from=9.5u  to=10u
meas tran i0b  avg i(vddld) from=11.5u to=12u
let lo = vddlv*0.1
let hi = vddlv*0.9
* (lt, gt, and: '<' and '>' would redirect in a control line)
let ok = (v0a lt lo) and (v04a lt lo) and (v20 gt hi) and (vhi gt hi) and (v04b lt lo) and (v0b lt lo)
let imax = max(max(max(abs(i0a), abs(i04a)), max(abs(i20), abs(ihi))), max(abs(i04b), abs(i0b)))
let lvldn_idd_na = imax * 1e9
let lvldn_ok = ok and (lvldn_idd_na lt 100)
echo "lvlup_delay_ns = $&lvlup_delay_ns"
echo "lvlup_idd_na = $&lvlup_idd_na"
echo "lvldn_ok = $&lvldn_ok"
echo "lvldn_idd_na = $&lvldn_idd_na"
.endc
.end
