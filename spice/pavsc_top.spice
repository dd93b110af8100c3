* ==================================================================================================
* spice/pavsc_top.spice
* The pavsc macro above the core and shifters
* ==================================================================================================

.subckt pavsc_top VDD VDDL VSS VREF EN_BG EN_OTA BOOST RAMP SLOW
+ S1_0 S1_1 S1_2 S1_3 S1_4 S4_0 S4_1 S4_2 S4_3 S4_4 S2 S5 S6 S3 T0 T1 T2 T3 T4 CMP AZ

* ---- Level shifters to VDD -----------------------------------------------------------------------
* one a control, both polarities
xl_enbg  VDD VDDL VSS EN_BG  h_en_bg  hb_en_bg  pavsc_lvlup
xl_enota VDD VDDL VSS EN_OTA h_en_ota hb_en_ota pavsc_lvlup
xl_boost VDD VDDL VSS BOOST  h_boost  hb_boost  pavsc_lvlup
xl_ramp  VDD VDDL VSS RAMP   h_ramp   hb_ramp   pavsc_lvlup
xl_slow  VDD VDDL VSS SLOW   h_slow   hb_slow   pavsc_lvlup
xl_s1_0  VDD VDDL VSS S1_0   h_s1_0   hb_s1_0   pavsc_lvlup
xl_s1_1  VDD VDDL VSS S1_1   h_s1_1   hb_s1_1   pavsc_lvlup
xl_s1_2  VDD VDDL VSS S1_2   h_s1_2   hb_s1_2   pavsc_lvlup
xl_s1_3  VDD VDDL VSS S1_3   h_s1_3   hb_s1_3   pavsc_lvlup
xl_s1_4  VDD VDDL VSS S1_4   h_s1_4   hb_s1_4   pavsc_lvlup
xl_s4_0  VDD VDDL VSS S4_0   h_s4_0   hb_s4_0   pavsc_lvlup
xl_s4_1  VDD VDDL VSS S4_1   h_s4_1   hb_s4_1   pavsc_lvlup
xl_s4_2  VDD VDDL VSS S4_2   h_s4_2   hb_s4_2   pavsc_lvlup
xl_s4_3  VDD VDDL VSS S4_3   h_s4_3   hb_s4_3   pavsc_lvlup
xl_s4_4  VDD VDDL VSS S4_4   h_s4_4   hb_s4_4   pavsc_lvlup
xl_s2    VDD VDDL VSS S2     h_s2     hb_s2     pavsc_lvlup
xl_s5    VDD VDDL VSS S5     h_s5     hb_s5     pavsc_lvlup
xl_s6    VDD VDDL VSS S6     h_s6     hb_s6     pavsc_lvlup
xl_s3    VDD VDDL VSS S3     h_s3     hb_s3     pavsc_lvlup
xl_t0    VDD VDDL VSS T0     h_t0     hb_t0     pavsc_lvlup
xl_t1    VDD VDDL VSS T1     h_t1     hb_t1     pavsc_lvlup
xl_t2    VDD VDDL VSS T2     h_t2     hb_t2     pavsc_lvlup
xl_t3    VDD VDDL VSS T3     h_t3     hb_t3     pavsc_lvlup
xl_t4    VDD VDDL VSS T4     h_t4     hb_t4     pavsc_lvlup
xl_az    VDD VDDL VSS AZ     h_az     hb_az     pavsc_lvlup

* ---- Bandgap and sampling buffer -----------------------------------------------------------------
xbg  VDD VSS h_en_bg hb_en_bg VBG IBP pavsc_bandgap
xbuf VDD VSS h_en_bg VBG VB IBP pavsc_buffer
* VB route to the five s1, estimated
xcp_vb VB VSS cparasitic c=50f

* ---- Programmable-gain core ----------------------------------------------------------------------
xpga VDD VSS VB OUT VREF h_en_ota hb_en_ota h_boost hb_boost h_ramp hb_ramp h_slow hb_slow
+ h_s1_0 h_s1_1 h_s1_2 h_s1_3 h_s1_4 hb_s1_0 hb_s1_1 hb_s1_2 hb_s1_3 hb_s1_4
+ h_s4_0 h_s4_1 h_s4_2 h_s4_3 h_s4_4 h_s2 h_s5 h_s6 hb_s6 h_s3 hb_s3
+ h_t0 hb_t0 h_t1 hb_t1 h_t2 hb_t2 h_t3 hb_t3 h_t4 hb_t4 pavsc_pga

* ---- Comparator shifter --------------------------------------------------------------------------
* AZ holds OUT at the trip point
xcmp VDDL VSS OUT CMP h_az pavsc_lvldn

* ---- Load capacitor C_L --------------------------------------------------------------------------
* 50 pF: ten 5.0 pF cap_cmim, top plate on VREF
xcl0 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl1 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl2 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl3 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl4 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl5 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl6 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl7 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl8 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcl9 VREF VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
* VREF route to the pin, estimated
xcp_vref VREF VSS cparasitic c=100f
.ends pavsc_top
