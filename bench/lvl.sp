lvl: both level shifters, driven and loaded as in the design
* pavsc_lvlup: IN from a 0..VDDL logic output with 3 ns edges behind 2 kOhm (the controller's
* output model); OUT drives an NMOS switch gate and OUTB a PMOS switch gate, each ~0.5 pF of
* thick-oxide gate (20u x 5u). Prints the worst of the four edges, IN at VDDL/2 to the output
* at VDD/2, and the static current from VDD in both states.
* pavsc_lvldn: IN from the OTA's output (modelled by a source behind 20 kOhm, 100 ns ramps)
* stepping 0, 0.4 V, 2.0 V, VDD, 0.4 V, 0; OUT drives the logic input (a 5 fF wire load).
* lvldn_ok = 1 when OUT < 0.1*VDDL at 0 and 0.4 V, OUT > 0.9*VDDL at 2.0 V and VDD, and the
* current from VDDL stays below 100 nA on every plateau.

vdd   vdd   0 {vdd}
vddlu vddlu 0 {vddl}
vddld vddld 0 {vddl}

* ---- pavsc_lvlup --------------------------------------------------------------------------
vin  ina 0 pulse(0 {vddl} 1u 3n 3n 2u 4u)
rin  ina in 2k
xup  vdd vddlu 0 in out outb pavsc_lvlup
* next stage: hold and sampling switch gates
xln  0 out 0 0 sg13_hv_nmos w=20u l=5u ng=4 m=1
xlp  vdd outb vdd vdd sg13_hv_pmos w=20u l=5u ng=4 m=1

* ---- pavsc_lvldn --------------------------------------------------------------------------
vota ota 0 pwl(0 0 2u 0 2.1u 0.4 4u 0.4 4.1u 2.0 6u 2.0 6.1u {vdd} 8u {vdd} 8.1u 0.4 10u 0.4
+ 10.1u 0 12u 0)
rota ota dn_in 20k
xdn  vddld 0 dn_in dn_out 0 pavsc_lvldn
xcw  dn_out 0 cparasitic C=5f

.control
set num_threads=1
tran 1n 12u
* supplies as read from their nodes (the .params are not vectors)
let vddv = v(vdd)[0]
let vddlv = v(vddlu)[0]
let vh = vddv/2
let vl = vddlv/2
* sentinels: a measure that fails leaves these, which read as a failure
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
