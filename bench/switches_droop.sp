* ==================================================================================================
* bench/switches_droop.sp
* Droop on C_L held by the drawn switches alone
* ==================================================================================================
* C_L is ten cap_cmim of 57.7 x 57.7 um precharged to 2.4 V. The cell enters sleep at 0.2 us, and
* its gates are driven through 2 kOhm with 5 ns edges, as the level shifters would.

vdd vdd 0 {vdd}
vvb vb  0 0
* open, s1 and s3
vlo lo 0  0
vhi hi 0  {vdd}
rlo lo gl 2k
rhi hi gh 2k
* closed, s6
rs6  hi s6  2k
rs6b lo s6b 2k
* closing at 0.2 us, s2, s5 and s4
vsl  sl  0   pwl(0 0 0.2u 0 0.205u {vdd})
rs2  sl  s2  2k
rs5  sl  s5  2k
rs40 sl  s40 2k
rs41 sl  s41 2k
rs42 sl  s42 2k
rs43 sl  s43 2k
rs44 sl  s44 2k
xsw  bp0 bp1 bp2 bp3 bp4 vb x out outa vref vdd 0
+ gl gl gl gl gl gh gh gh gh gh
+ s40 s41 s42 s43 s44 s2 s5 s6 s6b gl gh pavsc_switches
xcl0 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl1 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl2 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl3 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl4 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl5 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl6 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl7 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl8 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl9 vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ic v(vref)=2.4 v(out)=2.4 v(outa)=2.4


* ---- Droop from 1 to 51 us -----------------------------------------------------------------------
.control
save v(vref) v(out)
tran 50n 51u
meas tran v_start find v(vref) at=1u
meas tran v_end find v(vref) at=51u
meas tran out_end find v(out) at=51u
let droop_uv = abs(v_start - v_end)*1e6
echo "droop_uv = $&droop_uv"
.endc
.end
