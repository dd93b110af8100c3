v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_ota.sch
PMOS-input folded-cascode OTA with 5-bit trim DAC
============================================================} -2700 -1180 0 0 0.3 0.3 {}
C {iopin.sym} -2700 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} -2700 600 0 1 {name=p1 lab=VSS}
C {ipin.sym} -2270 -800 0 0 {name=p2 lab=EN}
C {ipin.sym} -2270 480 0 0 {name=p3 lab=ENB}
C {ipin.sym} -1700 220 0 0 {name=p4 lab=BOOST}
T {BOOST: not used inside} -1680 205 0 0 0.2 0.2 {}
C {ipin.sym} -1700 380 0 0 {name=p5 lab=BOOSTB}
C {ipin.sym} -20 -600 0 0 {name=p6 lab=INP}
C {ipin.sym} 460 -600 0 1 {name=p7 lab=INN}
C {opin.sym} 4350 -520 0 0 {name=p8 lab=OUT}
C {ipin.sym} 1030 0 0 1 {name=p9 lab=T0}
C {ipin.sym} 730 0 0 0 {name=p10 lab=T0B}
C {ipin.sym} 1470 0 0 1 {name=p11 lab=T1}
C {ipin.sym} 1170 0 0 0 {name=p12 lab=T1B}
C {ipin.sym} 1910 0 0 1 {name=p13 lab=T2}
C {ipin.sym} 1610 0 0 0 {name=p14 lab=T2B}
C {ipin.sym} 2350 0 0 1 {name=p15 lab=T3}
C {ipin.sym} 2050 0 0 0 {name=p16 lab=T3B}
C {ipin.sym} 2790 0 0 1 {name=p17 lab=T4}
C {ipin.sym} 2490 0 0 0 {name=p18 lab=T4B}
C {ipin.sym} 2930 0 0 0 {name=p19 lab=CAL}
C {iopin.sym} -2050 300 0 1 {name=p20 lab=IBN}
C {iopin.sym} -2650 390 0 1 {name=p21 lab=IBCN}
C {iopin.sym} -2650 -700 0 1 {name=p22 lab=IBCP}
C {sg13g2_pr/sg13_hv_pmos.sym} -2500 -800 0 1 {name=MCP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode bias
0.5/10, strong inversion:
0.25 V across MP7, MP8} -2560 -760 0 1 0.2 0.2 {}
N -2520 -900 -2520 -830 {}
N -2520 -830 -2520 -800 {}
N -2520 -770 -2520 -700 {}
N -2520 -700 -2440 -700 {}
N -2440 -700 -2440 -800 {}
N -2440 -800 -2480 -800 {}
N -2650 -700 -2520 -700 {}
N -2440 -700 -2230 -700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2500 480 0 1 {name=MCN l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode bias
0.5/20, strong inversion:
folding nodes at 0.3 V} -2560 520 0 1 0.2 0.2 {}
N -2520 510 -2520 600 {}
N -2520 510 -2520 480 {}
N -2520 450 -2520 390 {}
N -2520 390 -2440 390 {}
N -2440 390 -2440 480 {}
N -2440 480 -2480 480 {}
N -2650 390 -2520 390 {}
N -2440 390 -2230 390 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2250 -800 0 0 {name=MOFF5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: VCP to VDD} -2190 -760 0 0 0.2 0.2 {}
N -2230 -900 -2230 -830 {}
N -2230 -830 -2230 -800 {}
N -2230 -770 -2230 -700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2250 480 0 0 {name=MOFF4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off: VCN to VSS} -2190 520 0 0 0.2 0.2 {}
N -2230 450 -2230 390 {}
N -2230 510 -2230 600 {}
N -2230 510 -2230 480 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 480 0 1 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 1 of 4 units
1/4: 200 nA from IBN,
50 nA a unit} -1960 520 0 1 0.2 0.2 {}
N -1920 510 -1920 600 {}
N -1920 510 -1920 480 {}
N -1920 450 -1920 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1680 480 0 0 {name=MB1 l=4u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {other 3 diode units
cut at BOOST, so
each unit carries 4x} -1620 520 0 0 0.2 0.2 {}
N -1880 480 -1820 480 {}
N -1820 480 -1700 480 {}
N -1820 300 -1820 480 {}
N -1660 510 -1660 600 {}
N -1660 510 -1660 480 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1680 380 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {BOOST switch
open at BOOST} -1620 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -1660 380 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -1660 410 -1660 430 {}
N -1660 430 -1660 450 {}
C {lab_wire.sym} -1660 430 0 0 {name=l2 sig_type=std_logic lab=DB1}
N -1660 350 -1660 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1450 480 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off: NMOS bias
line to VSS} -1390 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -1470 480 0 0 {name=l3 sig_type=std_logic lab=ENB}
N -1430 450 -1430 300 {}
N -1430 510 -1430 600 {}
N -1430 510 -1430 480 {}
N -2050 300 -1920 300 {}
N -1920 300 -1820 300 {}
N -1820 300 -1660 300 {}
N -1660 300 -1430 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1150 480 0 0 {name=MNF l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 units: 100 nA
into the PMOS
diode} -1090 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -1170 480 0 0 {name=l4 sig_type=std_logic lab=IBN}
N -1130 510 -1130 600 {}
N -1130 510 -1130 480 {}
N -1130 450 -1130 -700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1150 -800 0 0 {name=MPB l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode
2 units of 1u/4u,
50 nA each} -1090 -660 0 0 0.2 0.2 {}
N -1130 -900 -1130 -830 {}
N -1130 -830 -1130 -800 {}
N -1130 -770 -1130 -700 {}
N -1130 -700 -1210 -700 {}
N -1210 -700 -1210 -800 {}
N -1210 -800 -1170 -800 {}
N -1130 -700 -880 -700 {}
N -880 -700 -800 -700 {}
C {lab_pin.sym} -800 -700 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -800 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: PMOS bias
line to VDD} -840 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 -800 0 0 {name=l6 sig_type=std_logic lab=EN}
N -880 -900 -880 -830 {}
N -880 -830 -880 -800 {}
N -880 -770 -880 -700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -800 0 0 {name=MPDR l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {DAC reference
1 unit: 50 nA} -560 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 -800 0 0 {name=l7 sig_type=std_logic lab=VBP}
N -600 -900 -600 -830 {}
N -600 -830 -600 -800 {}
N -600 -770 -600 390 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 480 0 0 {name=MND l=8u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {DAC diode
12 units: sets
the unit current} -560 520 0 0 0.2 0.2 {}
N -600 390 -600 450 {}
N -600 390 -680 390 {}
N -680 390 -680 480 {}
N -680 480 -640 480 {}
N -600 510 -600 600 {}
N -600 510 -600 480 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 480 0 0 {name=MOFF6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off: DAC line
to VSS} -320 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 480 0 0 {name=l8 sig_type=std_logic lab=ENB}
N -360 450 -360 390 {}
N -600 390 -360 390 {}
N -360 390 -280 390 {}
C {lab_pin.sym} -280 390 0 1 {name=l9 sig_type=std_logic lab=VBD}
N -360 510 -360 600 {}
N -360 510 -360 480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=MPT l=4u w=30u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 30 units: 1.5 uA,
4x at BOOST, above the
1.1 uA code-15 ramp, so
X stays above -0.1 V} 260 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -800 0 0 {name=l10 sig_type=std_logic lab=VBP}
N 220 -900 220 -830 {}
N 220 -830 220 -800 {}
N 220 -770 220 -700 {}
N 20 -700 220 -700 {}
N 220 -700 420 -700 {}
C {lab_wire.sym} 220 -700 0 0 {name=l11 sig_type=std_logic lab=TS}
N 20 -700 20 -630 {}
N 420 -700 420 -630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP1 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input pair
48/2: weak inversion,
well on VDD} -60 -560 0 1 0.2 0.2 {}
C {lab_pin.sym} 20 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -600 0 1 {name=MP2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input pair
48/2: weak inversion,
well on VDD} 500 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -600 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 20 -570 20 -160 {}
N 420 -570 420 -240 {}
N 20 -160 770 -160 {}
N 770 -160 1210 -160 {}
N 1210 -160 1650 -160 {}
N 1650 -160 2090 -160 {}
N 2090 -160 2530 -160 {}
N 2530 -160 2970 -160 {}
N 2970 -160 3530 -160 {}
N 420 -240 990 -240 {}
N 990 -240 1430 -240 {}
N 1430 -240 1870 -240 {}
N 1870 -240 2310 -240 {}
N 2310 -240 2750 -240 {}
N 2750 -240 3970 -240 {}
C {lab_wire.sym} 20 -160 0 0 {name=l14 sig_type=std_logic lab=FA}
C {lab_wire.sym} 420 -240 0 0 {name=l15 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MSA0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 770 -30 770 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1010 0 0 1 {name=MSC0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 990 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 990 -30 990 -240 {}
N 770 30 770 100 {}
N 770 100 880 100 {}
N 880 100 990 100 {}
N 990 100 990 30 {}
C {lab_wire.sym} 880 100 0 0 {name=l18 sig_type=std_logic lab=DK0}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 200 0 0 {name=MD0 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 200 0 0 {name=l19 sig_type=std_logic lab=VBD}
N 880 100 880 170 {}
N 880 230 880 600 {}
N 880 230 880 200 {}
T {MD0: trim bit 0
1 unit of 1u/8u
MSA0: T0 low, from FA,
OUT up
MSC0: T0 high, from FB,
OUT down} 900 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 0 0 0 {name=MSA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1210 -30 1210 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 0 0 1 {name=MSC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 1430 -30 1430 -240 {}
N 1210 30 1210 100 {}
N 1210 100 1320 100 {}
N 1320 100 1430 100 {}
N 1430 100 1430 30 {}
C {lab_wire.sym} 1320 100 0 0 {name=l22 sig_type=std_logic lab=DK1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MD1 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l23 sig_type=std_logic lab=VBD}
N 1320 100 1320 170 {}
N 1320 230 1320 600 {}
N 1320 230 1320 200 {}
T {MD1: trim bit 1
2 units of 1u/8u
MSA1: T1 low, from FA,
OUT up
MSC1: T1 high, from FB,
OUT down} 1340 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 0 0 0 {name=MSA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1650 -30 1650 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1890 0 0 1 {name=MSC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1870 -30 1870 -240 {}
N 1650 30 1650 100 {}
N 1650 100 1760 100 {}
N 1760 100 1870 100 {}
N 1870 100 1870 30 {}
C {lab_wire.sym} 1760 100 0 0 {name=l26 sig_type=std_logic lab=DK2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 200 0 0 {name=MD2 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 0 {name=l27 sig_type=std_logic lab=VBD}
N 1760 100 1760 170 {}
N 1760 230 1760 600 {}
N 1760 230 1760 200 {}
T {MD2: trim bit 2
4 units of 1u/8u
MSA2: T2 low, from FA,
OUT up
MSC2: T2 high, from FB,
OUT down} 1780 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 0 0 0 {name=MSA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2090 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 2090 -30 2090 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2330 0 0 1 {name=MSC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 2310 -30 2310 -240 {}
N 2090 30 2090 100 {}
N 2090 100 2200 100 {}
N 2200 100 2310 100 {}
N 2310 100 2310 30 {}
C {lab_wire.sym} 2200 100 0 0 {name=l30 sig_type=std_logic lab=DK3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=MD3 l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 200 0 0 {name=l31 sig_type=std_logic lab=VBD}
N 2200 100 2200 170 {}
N 2200 230 2200 600 {}
N 2200 230 2200 200 {}
T {MD3: trim bit 3
8 units of 1u/8u
MSA3: T3 low, from FA,
OUT up
MSC3: T3 high, from FB,
OUT down} 2220 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2510 0 0 0 {name=MSA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 2530 -30 2530 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2770 0 0 1 {name=MSC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2750 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 2750 -30 2750 -240 {}
N 2530 30 2530 100 {}
N 2530 100 2640 100 {}
N 2640 100 2750 100 {}
N 2750 100 2750 30 {}
C {lab_wire.sym} 2640 100 0 0 {name=l34 sig_type=std_logic lab=DK4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 200 0 0 {name=MD4 l=8u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 200 0 0 {name=l35 sig_type=std_logic lab=VBD}
N 2640 100 2640 170 {}
N 2640 230 2640 600 {}
N 2640 230 2640 200 {}
T {MD4: trim bit 4
16 units of 1u/8u
MSA4: T4 low, from FA,
OUT up
MSC4: T4 high, from FB,
OUT down} 2660 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 0 0 0 {name=MSCAL l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 2970 -30 2970 -160 {}
N 2970 30 2970 100 {}
N 2970 100 2970 170 {}
C {lab_wire.sym} 2970 100 0 0 {name=l37 sig_type=std_logic lab=DKC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 200 0 0 {name=MDC l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2930 200 0 0 {name=l38 sig_type=std_logic lab=VBD}
N 2970 230 2970 600 {}
N 2970 230 2970 200 {}
T {MDC: calibration cell
0.8/8, on while CAL
(s6 open)
MSCAL: 0.8 unit from FA
alone, 0.36 of a trim step,
so the search rounds
Keep it under half a step,
because of the OTA gain
term at 2.4 V.} 2990 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 -800 0 1 {name=MP7 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide-swing mirror
gate on the
cascode drain OA} 3490 -760 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3950 -800 0 0 {name=MP8 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide-swing mirror
output} 4010 -760 0 0 0.2 0.2 {}
N 3530 -900 3530 -830 {}
N 3530 -830 3530 -800 {}
N 3970 -900 3970 -830 {}
N 3970 -830 3970 -800 {}
N 3570 -800 3650 -800 {}
N 3650 -800 3930 -800 {}
N 3650 -800 3650 -520 {}
N 3650 -520 3530 -520 {}
N 3530 -770 3530 -720 {}
N 3530 -720 3530 -670 {}
C {lab_wire.sym} 3530 -720 0 0 {name=l39 sig_type=std_logic lab=MA}
N 3970 -770 3970 -720 {}
N 3970 -720 3970 -670 {}
C {lab_wire.sym} 3970 -720 0 0 {name=l40 sig_type=std_logic lab=MB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 -640 0 1 {name=MP9 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror input cascode
32/2: low VSG
at BOOST} 3490 -600 0 1 0.2 0.2 {}
C {lab_pin.sym} 3570 -640 0 1 {name=l41 sig_type=std_logic lab=IBCP}
C {lab_pin.sym} 3530 -640 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3950 -640 0 0 {name=MP10 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output cascode
32/2: low VSG
at BOOST} 4010 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 3930 -640 0 0 {name=l43 sig_type=std_logic lab=IBCP}
C {lab_pin.sym} 3970 -640 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 3270 -520 3530 -520 {}
N 3530 -610 3530 -520 {}
N 3530 -520 3530 -430 {}
C {lab_wire.sym} 3530 -520 0 0 {name=l45 sig_type=std_logic lab=OA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -800 0 0 {name=MOFF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: mirror
gate to VDD} 3310 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 3230 -800 0 0 {name=l46 sig_type=std_logic lab=EN}
N 3270 -900 3270 -830 {}
N 3270 -830 3270 -800 {}
N 3270 -770 3270 -520 {}
N 3970 -610 3970 -520 {}
N 3970 -520 3970 -430 {}
N 3970 -520 4350 -520 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 -400 0 1 {name=MN5 l=4u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, 1 uA
32/4: weak inversion,
long L against DIBL
and impact ionisation
at OUT = 2.4 V} 3490 -360 0 1 0.2 0.2 {}
C {lab_pin.sym} 3530 -400 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 -400 0 0 {name=MN6 l=4u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, 1 uA
32/4: weak inversion,
long L against DIBL
and impact ionisation
at OUT = 2.4 V} 4010 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3970 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 3570 -400 3850 -400 {}
N 3850 -400 3930 -400 {}
N 3850 -400 3850 -340 {}
C {lab_pin.sym} 3850 -340 0 1 {name=l49 sig_type=std_logic lab=IBCN}
N 3530 -370 3530 -160 {}
N 3530 -160 3530 450 {}
N 3970 -370 3970 -240 {}
N 3970 -240 3970 450 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 480 0 1 {name=MN3 l=4u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink
32 units: 1.6 uA,
room for the DAC
above the tail,
long L for ro} 3490 520 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 480 0 0 {name=MN4 l=4u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink
32 units: 1.6 uA,
room for the DAC
above the tail,
long L for ro} 4010 520 0 0 0.2 0.2 {}
N 3530 510 3530 600 {}
N 3530 510 3530 480 {}
N 3970 510 3970 600 {}
N 3970 510 3970 480 {}
N 3570 480 3750 480 {}
N 3750 480 3930 480 {}
N 3750 480 3750 540 {}
C {lab_pin.sym} 3750 540 0 1 {name=l50 sig_type=std_logic lab=IBN}
N -2700 -900 -2520 -900 {}
N -2520 -900 -2230 -900 {}
N -2230 -900 -1130 -900 {}
N -1130 -900 -880 -900 {}
N -880 -900 -600 -900 {}
N -600 -900 220 -900 {}
N 220 -900 3270 -900 {}
N 3270 -900 3530 -900 {}
N 3530 -900 3970 -900 {}
N -2700 600 -2520 600 {}
N -2520 600 -2230 600 {}
N -2230 600 -1920 600 {}
N -1920 600 -1660 600 {}
N -1660 600 -1430 600 {}
N -1430 600 -1130 600 {}
N -1130 600 -600 600 {}
N -600 600 -360 600 {}
N -360 600 880 600 {}
N 880 600 1320 600 {}
N 1320 600 1760 600 {}
N 1760 600 2200 600 {}
N 2200 600 2640 600 {}
N 2640 600 2970 600 {}
N 2970 600 3530 600 {}
N 3530 600 3970 600 {}
