* ==================================================================================================
* bench/droop.sp
* Droop of V_REF through one sleep, code 15
* ==================================================================================================
* Ramp the supplies from 0 V, so that the shifters' latches settle as at power-up, because a DC
* operating point of the sleeping macro failed at some crossed corners. The bench's PMOS has its
* source and well on the 2.4 V source, so that it neither conducts nor leaks once off.

.include $ROOT/spice/pavsc_pga.spice
.include $ROOT/spice/pavsc_top.spice

* ---- Macro asleep --------------------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vlo  lo   0 0
vhi  hi   0 pwl(0 0 2u {vddl})
rlo  lo   l 2k
rhi  hi   h 2k
* EN_BG EN_OTA BOOST RAMP SLOW S1_0..4 S4_0..4 S2 S5 S6 S3 T0..T4, trim 10000
xdut  vdd vddl 0 vref l l l l l l l l l l h h h h h h h h l l l l l h cmp l pavsc_top
xgate 0   vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

* ---- Precharge of C_L, off at 4 us ---------------------------------------------------------------
vpre pre  0  2.4
vpg  pg0  0  pwl(0 0 4u 0 4.02u {vdd})
rpg  pg0  pg 2k
xpre vref pg pre pre sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* ---- Droop from 5 to 55 us -----------------------------------------------------------------------
* Step at most 10 ns, because at ss, -40 C and 3.6 V the off bandgap's HBTs stopped a 50 ns run on
* the supply ramp (timestep too small).
.control
set num_threads=1
save v(vref)
tran 10n 55u
meas tran v_start find v(vref) at=5u
meas tran v_end find v(vref) at=55u
let droop_uv = abs(v_start - v_end)*1e6
echo "droop_uv = $&droop_uv"
echo "vref_start_v = $&v_start"
.endc
.end
