v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_switches.sch
Sampling, reset and hold switches of the core
============================================================} -440 -700 0 0 0.3 0.3 {}
C {iopin.sym} 110 -220 3 0 {name=p_BP0 lab=BP0}
C {iopin.sym} 560 -220 3 0 {name=p_BP1 lab=BP1}
C {iopin.sym} 1010 -220 3 0 {name=p_BP2 lab=BP2}
C {iopin.sym} 1460 -220 3 0 {name=p_BP3 lab=BP3}
C {iopin.sym} 1910 -220 3 0 {name=p_BP4 lab=BP4}
C {iopin.sym} -60 120 0 1 {name=p_VB lab=VB}
C {iopin.sym} 2420 -220 3 0 {name=p_X lab=X}
C {iopin.sym} 3560 120 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} 2810 -220 3 0 {name=p_OUTA lab=OUTA}
C {iopin.sym} 3310 -220 3 0 {name=p_VREF lab=VREF}
C {iopin.sym} -400 -420 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -40 0 0 0 {name=p_S1_0 lab=S1_0}
C {ipin.sym} 410 0 0 0 {name=p_S1_1 lab=S1_1}
C {ipin.sym} 860 0 0 0 {name=p_S1_2 lab=S1_2}
C {ipin.sym} 1310 0 0 0 {name=p_S1_3 lab=S1_3}
C {ipin.sym} 1760 0 0 0 {name=p_S1_4 lab=S1_4}
C {ipin.sym} 260 0 0 1 {name=p_S1B_0 lab=S1B_0}
C {ipin.sym} 710 0 0 1 {name=p_S1B_1 lab=S1B_1}
C {ipin.sym} 1160 0 0 1 {name=p_S1B_2 lab=S1B_2}
C {ipin.sym} 1610 0 0 1 {name=p_S1B_3 lab=S1B_3}
C {ipin.sym} 2060 0 0 1 {name=p_S1B_4 lab=S1B_4}
C {ipin.sym} 290 -130 0 0 {name=p_S4_0 lab=S4_0}
C {ipin.sym} 740 -130 0 0 {name=p_S4_1 lab=S4_1}
C {ipin.sym} 1190 -130 0 0 {name=p_S4_2 lab=S4_2}
C {ipin.sym} 1640 -130 0 0 {name=p_S4_3 lab=S4_3}
C {ipin.sym} 2090 -130 0 0 {name=p_S4_4 lab=S4_4}
C {ipin.sym} 2360 0 0 0 {name=p_S2 lab=S2}
C {ipin.sym} 3000 180 0 0 {name=p_S5 lab=S5}
C {ipin.sym} 2660 0 0 0 {name=p_S6 lab=S6}
C {ipin.sym} 2960 0 0 1 {name=p_S6B lab=S6B}
C {ipin.sym} 3160 0 0 0 {name=p_S3 lab=S3}
C {ipin.sym} 3460 0 0 1 {name=p_S3B lab=S3B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=s1n0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 2 0 {name=s1p0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=BP0}
N 20 -60 110 -60 {lab=BP0}
N 110 -60 200 -60 {lab=BP0}
N 200 -60 200 -30 {lab=BP0}
N 110 -60 110 -160 {lab=BP0}
N 110 -160 110 -220 {lab=BP0}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -130 0 0 {name=s4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 110 -160 350 -160 {lab=BP0}
N 350 -100 350 -80 {lab=VSS}
C {lab_pin.sym} 350 -80 1 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -130 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 290 -130 310 -130 {lab=S4_0}
N 20 30 20 60 {lab=VB}
N 20 60 110 60 {lab=VB}
N 110 60 200 60 {lab=VB}
N 200 60 200 30 {lab=VB}
N 110 60 110 120 {lab=VB}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
N -40 0 -20 0 {lab=S1_0}
N 240 0 260 0 {lab=S1B_0}
N 110 120 560 120 {lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=s1n1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 670 0 2 0 {name=s1p1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 -30 470 -60 {lab=BP1}
N 470 -60 560 -60 {lab=BP1}
N 560 -60 650 -60 {lab=BP1}
N 650 -60 650 -30 {lab=BP1}
N 560 -60 560 -160 {lab=BP1}
N 560 -160 560 -220 {lab=BP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -130 0 0 {name=s4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 -160 800 -160 {lab=BP1}
N 800 -100 800 -80 {lab=VSS}
C {lab_pin.sym} 800 -80 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -130 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 740 -130 760 -130 {lab=S4_1}
N 470 30 470 60 {lab=VB}
N 470 60 560 60 {lab=VB}
N 560 60 650 60 {lab=VB}
N 650 60 650 30 {lab=VB}
N 560 60 560 120 {lab=VB}
C {lab_pin.sym} 470 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 410 0 430 0 {lab=S1_1}
N 690 0 710 0 {lab=S1B_1}
N 560 120 1010 120 {lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=s1n2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 2 0 {name=s1p2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -30 920 -60 {lab=BP2}
N 920 -60 1010 -60 {lab=BP2}
N 1010 -60 1100 -60 {lab=BP2}
N 1100 -60 1100 -30 {lab=BP2}
N 1010 -60 1010 -160 {lab=BP2}
N 1010 -160 1010 -220 {lab=BP2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 -130 0 0 {name=s4_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1010 -160 1250 -160 {lab=BP2}
N 1250 -100 1250 -80 {lab=VSS}
C {lab_pin.sym} 1250 -80 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 -130 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1190 -130 1210 -130 {lab=S4_2}
N 920 30 920 60 {lab=VB}
N 920 60 1010 60 {lab=VB}
N 1010 60 1100 60 {lab=VB}
N 1100 60 1100 30 {lab=VB}
N 1010 60 1010 120 {lab=VB}
C {lab_pin.sym} 920 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 860 0 880 0 {lab=S1_2}
N 1140 0 1160 0 {lab=S1B_2}
N 1010 120 1460 120 {lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 0 0 0 {name=s1n3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 0 2 0 {name=s1p3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1370 -30 1370 -60 {lab=BP3}
N 1370 -60 1460 -60 {lab=BP3}
N 1460 -60 1550 -60 {lab=BP3}
N 1550 -60 1550 -30 {lab=BP3}
N 1460 -60 1460 -160 {lab=BP3}
N 1460 -160 1460 -220 {lab=BP3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -130 0 0 {name=s4_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 -160 1700 -160 {lab=BP3}
N 1700 -100 1700 -80 {lab=VSS}
C {lab_pin.sym} 1700 -80 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -130 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1640 -130 1660 -130 {lab=S4_3}
N 1370 30 1370 60 {lab=VB}
N 1370 60 1460 60 {lab=VB}
N 1460 60 1550 60 {lab=VB}
N 1550 60 1550 30 {lab=VB}
N 1460 60 1460 120 {lab=VB}
C {lab_pin.sym} 1370 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1550 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 1310 0 1330 0 {lab=S1_3}
N 1590 0 1610 0 {lab=S1B_3}
N 1460 120 1910 120 {lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=s1n4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 2 0 {name=s1p4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 -30 1820 -60 {lab=BP4}
N 1820 -60 1910 -60 {lab=BP4}
N 1910 -60 2000 -60 {lab=BP4}
N 2000 -60 2000 -30 {lab=BP4}
N 1910 -60 1910 -160 {lab=BP4}
N 1910 -160 1910 -220 {lab=BP4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 -130 0 0 {name=s4_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1910 -160 2150 -160 {lab=BP4}
N 2150 -100 2150 -80 {lab=VSS}
C {lab_pin.sym} 2150 -80 1 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -130 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 2090 -130 2110 -130 {lab=S4_4}
N 1820 30 1820 60 {lab=VB}
N 1820 60 1910 60 {lab=VB}
N 1910 60 2000 60 {lab=VB}
N 2000 60 2000 30 {lab=VB}
N 1910 60 1910 120 {lab=VB}
C {lab_pin.sym} 1820 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 1760 0 1780 0 {lab=S1_4}
N 2040 0 2060 0 {lab=S1B_4}
N -60 120 110 120 {lab=VB}
T {s1_k: VB to bottom plate k
1u/0.45u and 2u/0.45u: a few kOhm at 1.2 V at slow_cold,
so 3.2 pF settles in tens of ns
Open s1 after s2, because its charge then lands on a plate
that the ramp discharges anyway.} -100 170 0 0 0.2 0.2 {}
T {s4_k: bottom plate k to VSS
1u/0.45u: closes within 0.15 V of VSS,
so the size sets only the hold} 140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=s2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -30 2420 -220 {lab=X}
N 2420 30 2420 60 {lab=VSS}
C {lab_pin.sym} 2420 60 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 2360 0 2380 0 {lab=S2}
T {s2: X to VSS
0.3u/0.45u: 1 fC onto C_A, 0.25 mV at OUT
Keep s2 minimum, because at X = 0 V
a larger one adds error, not speed.} 2250 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=s6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 0 2 0 {name=s6p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 -30 2720 -60 {lab=OUTA}
N 2720 -60 2810 -60 {lab=OUTA}
N 2810 -60 2900 -60 {lab=OUTA}
N 2900 -60 2900 -30 {lab=OUTA}
N 2810 -60 2810 -220 {lab=OUTA}
N 2720 30 2720 60 {lab=OUT}
N 2720 60 2810 60 {lab=OUT}
N 2810 60 2900 60 {lab=OUT}
N 2900 60 2900 30 {lab=OUT}
N 2810 60 2810 120 {lab=OUT}
C {lab_pin.sym} 2720 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 2660 0 2680 0 {lab=S6}
N 2940 0 2960 0 {lab=S6B}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=s3n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 0 2 0 {name=s3p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 -30 3220 -60 {lab=VREF}
N 3220 -60 3310 -60 {lab=VREF}
N 3310 -60 3400 -60 {lab=VREF}
N 3400 -60 3400 -30 {lab=VREF}
N 3310 -60 3310 -220 {lab=VREF}
N 3220 30 3220 60 {lab=OUT}
N 3220 60 3310 60 {lab=OUT}
N 3310 60 3400 60 {lab=OUT}
N 3400 60 3400 30 {lab=OUT}
N 3310 60 3310 120 {lab=OUT}
C {lab_pin.sym} 3220 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 3160 0 3180 0 {lab=S3}
N 3440 0 3460 0 {lab=S3B}
N 2810 120 3060 120 {lab=OUT}
N 3060 120 3310 120 {lab=OUT}
N 3310 120 3560 120 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 180 0 0 {name=s5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3060 120 3060 150 {lab=OUT}
N 3060 210 3060 240 {lab=VSS}
C {lab_pin.sym} 3060 240 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 180 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 3000 180 3020 180 {lab=S5}
T {s6: OUTA to OUT, in the loop up to 2.4 V
1u/0.45u and 2u/0.45u: a few kOhm on 4 pF,
zero far above the crossover} 2600 -380 0 0 0.2 0.2 {}
T {s5: OUT to VSS
0.6u/0.45u: resets C_A with s6,
parks OUT in sleep} 3150 250 0 0 0.2 0.2 {}
T {s3: hold, OUT to VREF
0.5u/1u and 1u/1u: long L against leakage
(0.5 nA at fast_hot) and injection (under
0.1 mV on 50 pF), tens of kOhm top up C_L
in the 6 us refresh} 3150 -400 0 0 0.2 0.2 {}
