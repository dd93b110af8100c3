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

* ---- s1_k: transmission gates passing VB = 1.2 V onto the bottom plates ----------------------
* NMOS 1u/0.45u and PMOS 2u/0.45u: a few kOhm at 1.2 V even at slow_cold (NMOS VGS = 1.8 V,
* PMOS VSG = 1.2 V), so 3.2 pF settles in tens of ns. Bottom-plate sampling: s1 opens after s2,
* so its charge injection lands on a plate that the ramp discharges anyway.
xs1n0 BP0 S1_0 VB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs1p0 BP0 S1B_0 VB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xs1n1 BP1 S1_1 VB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs1p1 BP1 S1B_1 VB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xs1n2 BP2 S1_2 VB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs1p2 BP2 S1B_2 VB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xs1n3 BP3 S1_3 VB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs1p3 BP3 S1B_3 VB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xs1n4 BP4 S1_4 VB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs1p4 BP4 S1B_4 VB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* ---- s4_k: bottom plate to VSS once the ramp has brought it near 0 V -------------------------
* 1u/0.45u: closes on a plate already within ~0.15 V of VSS, so size only sets its final hold.
xs4_0 BP0 S4_0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs4_1 BP1 S4_1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs4_2 BP2 S4_2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs4_3 BP3 S4_3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs4_4 BP4 S4_4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ---- s2: X to VSS. Minimum size: its channel charge (~1 fC) lands on X when it opens and is
* moved onto C_A (0.25 mV at OUT); one that is larger adds error, not speed (X sits at 0 V).
xs2 X S2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* ---- s5: OUT to VSS, resets C_A with s6 and parks OUT in sleep. 0.6u/0.45u
xs5 OUT S5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* ---- s6: C_A's bottom plate to OUT, in the feedback loop up to 2.4 V: transmission gate,
* 1u/0.45u and 2u/0.45u, a few kOhm against 4 pF: its zero lies far above the loop's crossover.
xs6n OUTA S6 OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xs6p OUTA S6B OUT VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* ---- s3: hold switch, OUT to VREF. Long L against leakage into C_L at fast_hot (droop row:
* 0.5 nA allowed) and against charge injection (a few fC on 50 pF is well under 0.1 mV);
* 0.5u/1u and 1u/1u give tens of kOhm at 2.4 V, enough to top up C_L in the 6 us refresh.
xs3n VREF S3 OUT VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
xs3p VREF S3B OUT VDD sg13_hv_pmos w=1u l=1u ng=1 m=1

* ---- OTA, its bias and the ramp sink ---------------------------------------------------------
* The OTA's non-inverting input sits on VSS; X is its inverting input (virtual ground at 0 V).
* CAL = S6B: s6 is open only in calibration, when the OTA's half-LSB calibration cell is on.
xota VDD VSS EN_OTA ENB_OTA BOOST BOOSTB VSS X OUT T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B
+ S6B IBOTA IBCN IBCP pavsc_ota
* One constant bias for the OTA and the ramp sink; BOOST multiplies only inside the OTA.
xbias VDD VSS EN_OTA ENB_OTA IBOTA IBCN IBCP IBRMP pavsc_ibias
xramp BP0 BP1 BP2 BP3 BP4 RAMP RAMPB SLOW SLOWB VSS IBRMP pavsc_rampsink

* ---- estimated wire loads on the nets that matter -------------------------------------------
xcp_out OUT VSS cparasitic c=50f
xcp_x X VSS cparasitic c=30f
.ends pavsc_pga
