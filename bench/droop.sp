* pavsc droop: V_REF held at 2.4 V (code 15) on C_L through one 50 us sleep, the macro in its sleep
* state: s3 open, s5, s2, s6 and every s4 closed, bandgap, buffer and OTA off. The controls come
* from the controller's VDDL levels through the macro's own shifters, held by sources here.
* Figures: droop_uv = |V(VREF) at 1 us - V(VREF) at 51 us|, in uV; vref_start_v = V(VREF) at 1 us,
* which must be the 2.4 V held (project row droop_start): where the sleeping macro has no operating
* point, ngspice falls back to a transient one that drops the .ic, and the droop of an empty C_L
* would read as a pass. A 1e12 Ohm shunt on every node (rshunt) gives the off nodes one. The
* shunts add leakage that the macro does not have (on VREF alone 2.4 pA), so droop_uv reads high:
* at ff MOS, 105 C, 3.0 V, 34 uV with them against 3 uV without.
.include $ROOT/spice/pavsc_pga.spice
.include $ROOT/spice/pavsc_top.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vlo lo 0 0
vhi hi 0 {vddl}
rlo lo l 2k
rhi hi h 2k
* EN_BG EN_OTA BOOST RAMP SLOW S1_0..4 S4_0..4 S2 S5 S6 S3 T0..T4 (trim at mid-code 10000)
xdut vdd vddl 0 vref l l l l l l l l l l h h h h h h h h l l l l l h cmp l pavsc_top
xgate 0 vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
.ic v(vref)=2.4
.option rshunt=1e12

.control
save v(vref)
tran 50n 51u
meas tran v_start find v(vref) at=1u
meas tran v_end find v(vref) at=51u
let droop_uv = abs(v_start - v_end)*1e6
echo "droop_uv = $&droop_uv"
echo "vref_start_v = $&v_start"
.endc
.end
