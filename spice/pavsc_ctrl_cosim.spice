* pavsc_ctrl_cosim: the controller (rtl/pavsc_ctrl.sv, compiled by `make rtl` to
* build/rtl/pavsc_ctrl.vvp) run by Icarus inside ngspice through the XSPICE d_cosim model.
*
* This is the test fixture of the logic, not part of the analog IP: the adc_bridge inputs
* stand for the standard cells' input thresholds (VDDL/2), and each output is a dac_bridge
* swinging 0..VDDL with 3 ns edges behind a 2 kOhm series resistor, which models the output
* resistance of a small standard-cell driver. That resistor is therefore an ideal one on
* purpose (the logic's own output model); a kit rppd is not wanted here.
*
* Ports (all 0..VDDL logic levels):
*   inputs : CLK (1 MHz), RST_N (async, active low), EN, CODE0..CODE3 (CODE0 = LSB), CMP
*   outputs: AZ EN_BG EN_OTA BOOST RAMP SLOW S1_0..S1_4 S4_0..S4_4 S2 S5 S6 S3 T0..T4 READY
*            (bit k of S1/S4 is bottom plate k; T0..T4 = trim[0..4]; 1 = switch closed)
* The bridges refer to the global ground (node 0), which is the benches' VSS.
*
* d_cosim with Icarus passes the module's ports in declaration order, inputs and outputs
* separately, each vector most significant bit first: code[3:0] -> CODE3..CODE0,
* s1[4:0] -> S1_4..S1_0, and so on.
* The .vvp path is absolute through $ROOT, which the sign-off tool replaces with the project's
* root (the deck runs in a folder of its own).

.subckt pavsc_ctrl_cosim CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CMP
+ AZ EN_BG EN_OTA BOOST RAMP SLOW S1_0 S1_1 S1_2 S1_3 S1_4 S4_0 S4_1 S4_2 S4_3 S4_4
+ S2 S5 S6 S3 T0 T1 T2 T3 T4 READY

* inputs: threshold at VDDL/2
aain [CLK RST_N EN CODE3 CODE2 CODE1 CODE0 CMP]
+    [dclk drst den dc3 dc2 dc1 dc0 dcmp] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n

* the controller
actrl [dclk drst den dc3 dc2 dc1 dc0 dcmp]
+     [daz den_bg den_ota dboost dramp dslow d1_4 d1_3 d1_2 d1_1 d1_0 d4_4 d4_3 d4_2 d4_1 d4_0
+      ds2 ds5 ds6 ds3 dt4 dt3 dt2 dt1 dt0 dready] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pavsc_ctrl.vvp"]

* outputs: 0..VDDL, 3 ns edges, then 2 kOhm
aaout [daz den_bg den_ota dboost dramp dslow d1_0 d1_1 d1_2 d1_3 d1_4 d4_0 d4_1 d4_2 d4_3 d4_4
+      ds2 ds5 ds6 ds3 dt0 dt1 dt2 dt3 dt4 dready]
+     [aaz aen_bg aen_ota aboost aramp aslow a1_0 a1_1 a1_2 a1_3 a1_4 a4_0 a4_1 a4_2 a4_3 a4_4
+      as2 as5 as6 as3 at0 at1 at2 at3 at4 aready] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=3n t_fall=3n input_load=1e-15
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
