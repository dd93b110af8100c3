* ==================================================================================================
* spice/pavsc_ctrl_cosim.spice
* Controller in Icarus through XSPICE d_cosim
* ==================================================================================================

.subckt pavsc_ctrl_cosim CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CMP
+ AZ EN_BG EN_OTA BOOST RAMP SLOW S1_0 S1_1 S1_2 S1_3 S1_4 S4_0 S4_1 S4_2 S4_3 S4_4
+ S2 S5 S6 S3 T0 T1 T2 T3 T4 READY

* The bridges refer to node 0, so every bench must use node 0 as VSS.

* ---- Inputs --------------------------------------------------------------------------------------
* threshold at VDDL/2
aain [CLK RST_N EN CODE3 CODE2 CODE1 CODE0 CMP]
+    [dclk drst den dc3 dc2 dc1 dc0 dcmp] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n

* ---- Controller ----------------------------------------------------------------------------------
* List each vector most significant bit first, because d_cosim passes the module's ports that way,
* inputs and outputs apart, in declaration order.
* Make the image path absolute through $ROOT, because the deck runs in a folder of its own.
actrl [dclk drst den dc3 dc2 dc1 dc0 dcmp]
+     [daz den_bg den_ota dboost dramp dslow d1_4 d1_3 d1_2 d1_1 d1_0 d4_4 d4_3 d4_2 d4_1 d4_0
+      ds2 ds5 ds6 ds3 dt4 dt3 dt2 dt1 dt0 dready] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pavsc_ctrl.vvp"]

* ---- Outputs -------------------------------------------------------------------------------------
* 0 to VDDL, 3 ns edges
aaout [daz den_bg den_ota dboost dramp dslow d1_0 d1_1 d1_2 d1_3 d1_4 d4_0 d4_1 d4_2 d4_3 d4_4
+      ds2 ds5 ds6 ds3 dt0 dt1 dt2 dt3 dt4 dready]
+     [aaz aen_bg aen_ota aboost aramp aslow a1_0 a1_1 a1_2 a1_3 a1_4 a4_0 a4_1 a4_2 a4_3 a4_4
+      as2 as5 as6 as3 at0 at1 at2 at3 at4 aready] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=3n t_fall=3n input_load=1e-15

* driver output resistance
* Keep these resistors ideal, because they model a small standard-cell driver, not a kit device.
raz     aaz     AZ     2k
ren_bg  aen_bg  EN_BG  2k
ren_ota aen_ota EN_OTA 2k
rboost  aboost  BOOST  2k
rramp   aramp   RAMP   2k
rslow   aslow   SLOW   2k
rs1_0   a1_0    S1_0   2k
rs1_1   a1_1    S1_1   2k
rs1_2   a1_2    S1_2   2k
rs1_3   a1_3    S1_3   2k
rs1_4   a1_4    S1_4   2k
rs4_0   a4_0    S4_0   2k
rs4_1   a4_1    S4_1   2k
rs4_2   a4_2    S4_2   2k
rs4_3   a4_3    S4_3   2k
rs4_4   a4_4    S4_4   2k
rs2     as2     S2     2k
rs5     as5     S5     2k
rs6     as6     S6     2k
rs3     as3     S3     2k
rt0     at0     T0     2k
rt1     at1     T1     2k
rt2     at2     T2     2k
rt3     at3     T3     2k
rt4     at4     T4     2k
rready  aready  READY  2k
.ends pavsc_ctrl_cosim
