* ==================================================================================================
* spice/pavsc_pga.spice
* Programmable-gain core above the leaf cells
* ==================================================================================================

.subckt pavsc_pga VDD VSS VB OUT VREF EN_OTA ENB_OTA BOOST BOOSTB RAMP RAMPB SLOW SLOWB
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4
+ S4_0 S4_1 S4_2 S4_3 S4_4 S2 S5 S6 S6B S3 S3B
+ T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B

* ---- Capacitor array -----------------------------------------------------------------------------
xarr BP0 BP1 BP2 BP3 BP4 X OUTA VSS pavsc_caparray

* ---- Switches ------------------------------------------------------------------------------------
xsw BP0 BP1 BP2 BP3 BP4 VB X OUT OUTA VREF VDD VSS
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4
+ S4_0 S4_1 S4_2 S4_3 S4_4 S2 S5 S6 S6B S3 S3B pavsc_switches

* ---- OTA, bias, ramp reference and ramp sink -----------------------------------------------------
* INP on VSS, X on INN
* Drive CAL from S6B, because s6 is open in calibration, when the calibration cell must be on.
* The cell is also on for the five clocks before X freezes, where it feeds only FA, on the
* grounded input's side.
xota VDD VSS EN_OTA ENB_OTA BOOST BOOSTB VSS X OUT T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B
+ S6B IBOTA IBCN IBCP pavsc_ota

* one bias, boosted only inside the OTA
xbias VDD VSS EN_OTA ENB_OTA IBOTA IBCN IBCP IBRMP pavsc_ibias
xrref VDD VSS EN_OTA ENB_OTA IBRMP IBR pavsc_rampref
xramp BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB VSS IBR pavsc_rampsink

* ---- Wire loads ----------------------------------------------------------------------------------
* estimated
xcp_out OUT VSS cparasitic c=50f
xcp_x   X   VSS cparasitic c=30f
.ends pavsc_pga
