* pavsc droop: V_REF held at 2.4 V (code 15) on C_L through one 50 us sleep, the macro in its sleep
* state: s3 open, s5, s2, s6 and every s4 closed, bandgap, buffer and OTA off. The controls come
* from the controller's VDDL levels through the macro's own shifters, held by sources here.
* The supplies ramp from 0 V in 2 us, so the run starts from an all-zero operating point and the
* shifters' latches settle as they do at power-up (a DC operating point of the sleeping macro
* failed at some crossed corners, and ngspice's fallback dropped the initial V_REF). C_L is charged
* to 2.4 V by the bench through a PMOS (its source and well on the 2.4 V bench source, so that off
* it has no junction bias and no channel drive: VGS = +1.2 V or more), on until 4 us, then turned
* off with a 20 ns edge through 2 kOhm. Figures: droop_uv = |V(VREF) at 5 us - V(VREF) at 55 us|,
* in uV; vref_start_v = V(VREF) at 5 us, which must be the 2.4 V held (project row droop_start).
.include $ROOT/spice/pavsc_pga.spice
.include $ROOT/spice/pavsc_top.spice

vdd vdd 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vlo lo 0 0
vhi hi 0 pwl(0 0 2u {vddl})
rlo lo l 2k
rhi hi h 2k
* EN_BG EN_OTA BOOST RAMP SLOW S1_0..4 S4_0..4 S2 S5 S6 S3 T0..T4 (trim at mid-code 10000)
xdut vdd vddl 0 vref l l l l l l l l l l h h h h h h h h l l l l l h cmp l pavsc_top
xgate 0 vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
* the bench's precharge of C_L
vpre pre 0 2.4
vpg pg0 0 pwl(0 0 4u 0 4.02u {vdd})
rpg pg0 pg 2k
xpre vref pg pre pre sg13_hv_pmos w=2u l=0.45u ng=1 m=1

.control
save v(vref)
tran 50n 55u
meas tran v_start find v(vref) at=5u
meas tran v_end find v(vref) at=55u
let droop_uv = abs(v_start - v_end)*1e6
echo "droop_uv = $&droop_uv"
echo "vref_start_v = $&v_start"
.endc
.end
