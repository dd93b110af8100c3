* ==================================================================================================
* bench/ota_loop.sp
* Loop gain of the OTA in amplify, refresh and start-up
* ==================================================================================================
* Six loops, codes 0 and 15 in amplify (a), refresh onto C_L through 30 kOhm (r) and start-up at
* BOOST (b). Break each at the OTA's output with Middlebrook's voltage and current injection, so
* that T = (Tv Ti - 1)/(Tv + Ti + 2), and set the operating point through a DC-only choke that the
* loop never sees.

* ---- Controls ------------------------------------------------------------------------------------
.param vddl=1.2
VDD   vdd     0 {vdd}
VEN   en      0 {vdd}
VENB  enb     0 0
VBO   boost   0 0
VBOB  boostb  0 {vdd}
VBOH  boosth  0 {vdd}
VBOBL boostbl 0 0
* trim code 16
VT1  thi   0 {vdd}
VT0  tlo   0 0
VRL  rampl 0 0
VRH  ramph 0 {vdd}
VS06 set06 0 0.6
VS24 set24 0 2.4

* ---- One loop: bias, ramp sink, OTA and its DC return --------------------------------------------
.subckt loopcell vdd a b x set en enb boost boostb thi tlo rampl ramph
XB vdd 0 en enb ibota ibcn ibcp ibrmp pavsc_ibias
XR 0   0 0  0 0 rampl ramph rampl ramph 0 ibrmp pavsc_rampsink
XO vdd 0 en enb boost boostb 0 x a tlo thi tlo thi tlo thi tlo thi thi tlo 0 ibota ibcn ibcp pavsc_ota
* DC-only return
EDC xdc 0 b          set 1
LDC xdc x 1e12
XCX x   0 cparasitic C=0.4p
.ends

* ---- Six loops -----------------------------------------------------------------------------------
* C_A 4.0 pF, C_S 2.0 and 8.0 pF
X0A     vdd  a0a  b0a      x0a set06 en enb boost boostb thi tlo rampl ramph loopcell
XCA0A   b0a  x0a  cap_cmim w=51.6u l=51.6u
XCS0A   x0a  0    cap_cmim w=36.45u l=36.45u
X15A    vdd  a15a b15a     x15a set24 en enb boost boostb thi tlo rampl ramph loopcell
XCA15A  b15a x15a cap_cmim w=51.6u l=51.6u
XCS15A  x15a 0    cap_cmim w=72.98u l=72.98u
X0R     vdd  a0r  b0r      x0r set06 en enb boost boostb thi tlo rampl ramph loopcell
XCA0R   b0r  x0r  cap_cmim w=51.6u l=51.6u
XCS0R   x0r  0    cap_cmim w=36.45u l=36.45u
XS30R   b0r  l0r  0        rppd w=0.5u l=57.7u
XCL0R1  l0r  0    cap_cmim w=74.5u l=74.5u
XCL0R2  l0r  0    cap_cmim w=74.5u l=74.5u
XCL0R3  l0r  0    cap_cmim w=74.5u l=74.5u
XCL0R4  l0r  0    cap_cmim w=74.5u l=74.5u
XCL0R5  l0r  0    cap_cmim w=74.5u l=74.5u
XCL0R6  l0r  0    cap_cmim w=74.5u l=74.5u
XCG0R   l0r  0    cap_cmim w=18.2u l=18.2u
X15R    vdd  a15r b15r     x15r set24 en enb boost boostb thi tlo rampl ramph loopcell
XCA15R  b15r x15r cap_cmim w=51.6u l=51.6u
XCS15R  x15r 0    cap_cmim w=72.98u l=72.98u
XS30R2  b15r l15r 0        rppd w=0.5u l=57.7u
XCL15R1 l15r 0    cap_cmim w=74.5u l=74.5u
XCL15R2 l15r 0    cap_cmim w=74.5u l=74.5u
XCL15R3 l15r 0    cap_cmim w=74.5u l=74.5u
XCL15R4 l15r 0    cap_cmim w=74.5u l=74.5u
XCL15R5 l15r 0    cap_cmim w=74.5u l=74.5u
XCL15R6 l15r 0    cap_cmim w=74.5u l=74.5u
XCG15R  l15r 0    cap_cmim w=18.2u l=18.2u

X0B     vdd  a0b  b0b      x0b set06 en enb boosth boostbl thi tlo rampl ramph loopcell
XCA0B   b0b  x0b  cap_cmim w=51.6u l=51.6u
XCS0B   x0b  0    cap_cmim w=36.45u l=36.45u
XS30B   b0b  l0b  0        rppd w=0.5u l=57.7u
XCL0B1  l0b  0    cap_cmim w=74.5u l=74.5u
XCL0B2  l0b  0    cap_cmim w=74.5u l=74.5u
XCL0B3  l0b  0    cap_cmim w=74.5u l=74.5u
XCL0B4  l0b  0    cap_cmim w=74.5u l=74.5u
XCL0B5  l0b  0    cap_cmim w=74.5u l=74.5u
XCL0B6  l0b  0    cap_cmim w=74.5u l=74.5u
XCG0B   l0b  0    cap_cmim w=18.2u l=18.2u
X15B    vdd  a15b b15b     x15b set24 en enb boosth boostbl thi tlo rampl ramph loopcell
XCA15B  b15b x15b cap_cmim w=51.6u l=51.6u
XCS15B  x15b 0    cap_cmim w=72.98u l=72.98u
XS30B2  b15b l15b 0        rppd w=0.5u l=57.7u
XCL15B1 l15b 0    cap_cmim w=74.5u l=74.5u
XCL15B2 l15b 0    cap_cmim w=74.5u l=74.5u
XCL15B3 l15b 0    cap_cmim w=74.5u l=74.5u
XCL15B4 l15b 0    cap_cmim w=74.5u l=74.5u
XCL15B5 l15b 0    cap_cmim w=74.5u l=74.5u
XCL15B6 l15b 0    cap_cmim w=74.5u l=74.5u
XCG15B  l15b 0    cap_cmim w=18.2u l=18.2u

* ---- Injection at each break, network side b, OTA side a -----------------------------------------
VI0A  b0a  a0a  dc 0 ac 1
II0A  0    b0a  dc 0 ac 0
VI15A b15a a15a dc 0 ac 1
II15A 0    b15a dc 0 ac 0
VI0R  b0r  a0r  dc 0 ac 1
II0R  0    b0r  dc 0 ac 0
VI15R b15r a15r dc 0 ac 1
II15R 0    b15r dc 0 ac 0
VI0B  b0b  a0b  dc 0 ac 1
II0B  0    b0b  dc 0 ac 0
VI15B b15b a15b dc 0 ac 1
II15B 0    b15b dc 0 ac 0

.nodeset v(x0a.xb.vbn)=0.55 v(x0a.xb.vbp)=2.6 v(x15a.xb.vbn)=0.55 v(x15a.xb.vbp)=2.6
.nodeset v(x0r.xb.vbn)=0.55 v(x0r.xb.vbp)=2.6 v(x15r.xb.vbn)=0.55 v(x15r.xb.vbp)=2.6
.nodeset v(x0b.xb.vbn)=0.55 v(x0b.xb.vbp)=2.6 v(x15b.xb.vbn)=0.55 v(x15b.xb.vbp)=2.6
.nodeset v(b0a)=0.6 v(b0r)=0.6 v(b15a)=2.4 v(b15r)=2.4 v(b0b)=0.6 v(b15b)=2.4

* ---- Both injections and the margins -------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save all
op
print v(b0a) v(x0a) v(b15a) v(x15a) v(b0r) v(x0r) v(b15r) v(x15r) v(b0b) v(x0b) v(b15b) v(x15b)
* voltage injection
ac dec 20 1m 100meg
let a0_06_db = 20*log10(abs(v(a0a)[0]/v(x0a)[0]))
let a0_24_db = 20*log10(abs(v(a15a)[0]/v(x15a)[0]))
let a0_boost_db = 20*log10(abs(v(a15b)[0]/v(x15b)[0]))
set a006 = "$&a0_06_db"
set a024 = "$&a0_24_db"
set a0b = "$&a0_boost_db"
* current injection
foreach n 0a 15a 0r 15r 0b 15b
  alter vi$n ac = 0
  alter ii$n ac = 1
end
ac dec 20 1m 100meg
foreach n 0a 15a 0r 15r 0b 15b
  let tv = -ac1.v(a$n)/ac1.v(b$n)
  let ia = ac2.i(vi$n)
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph when tdb=0 fall=1
  let phn = ph - 360*ceil(ph/360)
  let pm = 180 + phn
  echo "loop $n: fc $&fc Hz"
  echo "pm_$n = $&pm"
end
echo "a0_06_db = $a006"
echo "a0_24_db = $a024"
echo "a0_boost_db = $a0b"
.endc
.end
