* pavsc_pga: the programmable-gain core. OTA with its trim DAC, its bias, the ramp sink, the
* capacitor array (C_S and C_A) and the sampling, reset and hold switches. Hand-written level above
* the xschem leaf cells; this is the part that is drawn later.
*
* Ports: VDD VSS, VB (buffer output, 1.2 V while sampling), OUT (OTA output, read by the
* comparator shifter), VREF (to C_L through the hold switch s3), then VDD-level controls from the
* shifters (1 = on / closed; *B the complement).
*
* Switch roles (architecture, Blocks): s1_k bottom plate k to VB; s4_k bottom plate k to VSS;
* s2 X to VSS; s5 OUT to VSS; s6 C_A (OUTA) to OUT, open only in calibration; s3 OUT to VREF.
.subckt pavsc_pga VDD VSS VB OUT VREF EN_OTA ENB_OTA BOOST BOOSTB RAMP RAMPB SLOW SLOWB
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4
+ S4_0 S4_1 S4_2 S4_3 S4_4 S2 S5 S6 S6B S3 S3B
+ T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B

xarr BP0 BP1 BP2 BP3 BP4 X OUTA VSS pavsc_caparray

* ---- the switches: s1_k, s4_k, s2, s5, s6 and s3, one leaf cell (xschem/pavsc_switches.sch,
* where each size has its reason) ------------------------------------------------------------
xsw BP0 BP1 BP2 BP3 BP4 VB X OUT OUTA VREF VDD VSS
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4
+ S4_0 S4_1 S4_2 S4_3 S4_4 S2 S5 S6 S6B S3 S3B pavsc_switches

* ---- OTA, its bias and the ramp sink ---------------------------------------------------------
* The OTA's non-inverting input sits on VSS; X is its inverting input (virtual ground at 0 V).
* CAL = S6B: s6 is open in calibration, when the OTA's calibration cell must be on, and for the
* five clocks before X freezes, where the cell only feeds FA, on the grounded input's side.
xota VDD VSS EN_OTA ENB_OTA BOOST BOOSTB VSS X OUT T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B
+ S6B IBOTA IBCN IBCP pavsc_ota
* One constant bias for the OTA and the ramp sink; BOOST multiplies only inside the OTA.
xbias VDD VSS EN_OTA ENB_OTA IBOTA IBCN IBCP IBRMP pavsc_ibias
xramp BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB VSS IBRMP pavsc_rampsink

* ---- estimated wire loads on the nets that matter -------------------------------------------
xcp_out OUT VSS cparasitic c=50f
xcp_x X VSS cparasitic c=30f
.ends pavsc_pga
