v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_bandgap.sch
Brokaw bandgap with follower output and start-up
============================================================} -2700 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -2700 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} -2700 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} -2700 -820 0 0 {name=p2 lab=EN}
C {ipin.sym} -2700 -780 0 0 {name=p3 lab=ENB}
C {opin.sym} 2160 -500 0 0 {name=p4 lab=VBG}
C {opin.sym} 2160 -820 0 0 {name=p5 lab=IBP}
T {mirror gate, to the buffer tail} 2120 -860 0 1 0.2 0.2 {}
N -2700 -900 1240 -900 {}
N -2700 0 1700 0 {}
C {sg13g2_pr/npn13G2.sym} 380 -360 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -360 0 1 {name=l1 lab=VSS}
T {1 unit: 1.1 uA,
1:24 against Q2} 470 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 -360 0 1 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 -360 0 0 {name=l2 lab=VSS}
T {unit 1 of 24: dVBE 82 mV,
noise gain 6.6
Repeat Nx=1 units, because
the model holds Nx 1 to 10.} -90 -430 0 1 0.2 0.2 {}
N 40 -360 360 -360 {}
C {lab_wire.sym} 200 -360 0 0 {name=l3 lab=QB}
C {sg13g2_pr/npn13G2.sym} -420 -360 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -400 -360 0 1 {name=l4 lab=VSS}
N -400 -390 -400 -440 {}
N -400 -330 -400 -270 {}
N -440 -360 -440 -300 {}
C {sg13g2_pr/npn13G2.sym} -520 -360 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -360 0 1 {name=l5 lab=VSS}
N -500 -390 -500 -440 {}
N -500 -330 -500 -270 {}
N -540 -360 -540 -300 {}
C {sg13g2_pr/npn13G2.sym} -620 -360 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 -360 0 1 {name=l6 lab=VSS}
N -600 -390 -600 -440 {}
N -600 -330 -600 -270 {}
N -640 -360 -640 -300 {}
C {sg13g2_pr/npn13G2.sym} -720 -360 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -700 -360 0 1 {name=l7 lab=VSS}
N -700 -390 -700 -440 {}
N -700 -330 -700 -270 {}
N -740 -360 -740 -300 {}
C {sg13g2_pr/npn13G2.sym} -820 -360 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -800 -360 0 1 {name=l8 lab=VSS}
N -800 -390 -800 -440 {}
N -800 -330 -800 -270 {}
N -840 -360 -840 -300 {}
C {sg13g2_pr/npn13G2.sym} -920 -360 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -900 -360 0 1 {name=l9 lab=VSS}
N -900 -390 -900 -440 {}
N -900 -330 -900 -270 {}
N -940 -360 -940 -300 {}
C {sg13g2_pr/npn13G2.sym} -1020 -360 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1000 -360 0 1 {name=l10 lab=VSS}
N -1000 -390 -1000 -440 {}
N -1000 -330 -1000 -270 {}
N -1040 -360 -1040 -300 {}
C {sg13g2_pr/npn13G2.sym} -1120 -360 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1100 -360 0 1 {name=l11 lab=VSS}
N -1100 -390 -1100 -440 {}
N -1100 -330 -1100 -270 {}
N -1140 -360 -1140 -300 {}
C {sg13g2_pr/npn13G2.sym} -1220 -360 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1200 -360 0 1 {name=l12 lab=VSS}
N -1200 -390 -1200 -440 {}
N -1200 -330 -1200 -270 {}
N -1240 -360 -1240 -300 {}
C {sg13g2_pr/npn13G2.sym} -1320 -360 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1300 -360 0 1 {name=l13 lab=VSS}
N -1300 -390 -1300 -440 {}
N -1300 -330 -1300 -270 {}
N -1340 -360 -1340 -300 {}
C {sg13g2_pr/npn13G2.sym} -1420 -360 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1400 -360 0 1 {name=l14 lab=VSS}
N -1400 -390 -1400 -440 {}
N -1400 -330 -1400 -270 {}
N -1440 -360 -1440 -300 {}
C {sg13g2_pr/npn13G2.sym} -1520 -360 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1500 -360 0 1 {name=l15 lab=VSS}
N -1500 -390 -1500 -440 {}
N -1500 -330 -1500 -270 {}
N -1540 -360 -1540 -300 {}
C {sg13g2_pr/npn13G2.sym} -1620 -360 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1600 -360 0 1 {name=l16 lab=VSS}
N -1600 -390 -1600 -440 {}
N -1600 -330 -1600 -270 {}
N -1640 -360 -1640 -300 {}
C {sg13g2_pr/npn13G2.sym} -1720 -360 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1700 -360 0 1 {name=l17 lab=VSS}
N -1700 -390 -1700 -440 {}
N -1700 -330 -1700 -270 {}
N -1740 -360 -1740 -300 {}
C {sg13g2_pr/npn13G2.sym} -1820 -360 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1800 -360 0 1 {name=l18 lab=VSS}
N -1800 -390 -1800 -440 {}
N -1800 -330 -1800 -270 {}
N -1840 -360 -1840 -300 {}
C {sg13g2_pr/npn13G2.sym} -1920 -360 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1900 -360 0 1 {name=l19 lab=VSS}
N -1900 -390 -1900 -440 {}
N -1900 -330 -1900 -270 {}
N -1940 -360 -1940 -300 {}
C {sg13g2_pr/npn13G2.sym} -2020 -360 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2000 -360 0 1 {name=l20 lab=VSS}
N -2000 -390 -2000 -440 {}
N -2000 -330 -2000 -270 {}
N -2040 -360 -2040 -300 {}
C {sg13g2_pr/npn13G2.sym} -2120 -360 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2100 -360 0 1 {name=l21 lab=VSS}
N -2100 -390 -2100 -440 {}
N -2100 -330 -2100 -270 {}
N -2140 -360 -2140 -300 {}
C {sg13g2_pr/npn13G2.sym} -2220 -360 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2200 -360 0 1 {name=l22 lab=VSS}
N -2200 -390 -2200 -440 {}
N -2200 -330 -2200 -270 {}
N -2240 -360 -2240 -300 {}
C {sg13g2_pr/npn13G2.sym} -2320 -360 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2300 -360 0 1 {name=l23 lab=VSS}
N -2300 -390 -2300 -440 {}
N -2300 -330 -2300 -270 {}
N -2340 -360 -2340 -300 {}
C {sg13g2_pr/npn13G2.sym} -2420 -360 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2400 -360 0 1 {name=l24 lab=VSS}
N -2400 -390 -2400 -440 {}
N -2400 -330 -2400 -270 {}
N -2440 -360 -2440 -300 {}
C {sg13g2_pr/npn13G2.sym} -2520 -360 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2500 -360 0 1 {name=l25 lab=VSS}
N -2500 -390 -2500 -440 {}
N -2500 -330 -2500 -270 {}
N -2540 -360 -2540 -300 {}
C {sg13g2_pr/npn13G2.sym} -2620 -360 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2600 -360 0 1 {name=l26 lab=VSS}
N -2600 -390 -2600 -440 {}
N -2600 -330 -2600 -270 {}
N -2640 -360 -2640 -300 {}
N 0 -440 -2600 -440 {}
N 0 -270 -2600 -270 {}
N -440 -300 -2680 -300 {}
C {lab_pin.sym} -2680 -300 0 0 {name=l27 lab=QB}
T {Q2 units 2 to 24} -2640 -500 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 -440 0 0 {name=l28 lab=C2}
C {lab_wire.sym} -200 -270 0 0 {name=l29 lab=E2}
C {sg13g2_pr/rppd.sym} 0 -210 0 0 {name=R1 w=1u l=311.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -330 0 -270 {}
N 0 -270 0 -240 {}
N 0 -180 0 -150 {}
N 0 -150 250 -150 {}
N 250 -150 400 -150 {}
N 400 -330 400 -150 {}
C {lab_wire.sym} 330 -150 0 0 {name=l30 lab=EC}
T {80 kOhm: 1.1 uA a branch
at 27 C, 2% short of 24/25
for QS's share of R1} -30 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -90 0 0 {name=R2 w=1u l=715u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 -150 400 -120 {}
N 400 -60 400 0 {}
T {184 kOhm: 2 R2/R1 sets the
PTAT part, zero TC at
V(BASE) = 1.04 V} 480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -440 0 0 {name=RA w=0.5u l=622u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -250 0 0 {name=RB w=0.5u l=4040u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1700 -500 1700 -470 {}
N 1700 -410 1700 -340 {}
N 1700 -340 1700 -280 {}
N 1700 -220 1700 0 {}
C {lab_wire.sym} 1700 -375 0 1 {name=l31 lab=BASE}
T {0.32 MOhm: VBG = 1.200 V,
small for low noise} 1780 -480 0 0 0.2 0.2 {}
T {2.08 MOhm: 0.5 uA, well
above 3 nA of base current} 1680 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 -300 0 0 {name=RT w=0.5u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1700 -340 1860 -340 {}
N 1860 -340 2060 -340 {}
N 2060 -340 2060 -330 {}
C {lab_pin.sym} 2060 -270 0 1 {name=l32 lab=QB}
T {Keep RT, because the
loop-gain bench injects
across it.
0.7 kOhm: 2 uV at 3 nA} 2160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -560 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -560 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -560 0 1 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -560 0 0 {name=l34 lab=VSS}
N 40 -560 360 -560 {}
C {lab_wire.sym} 200 -560 0 0 {name=l35 lab=VCG}
N 400 -530 400 -390 {}
C {lab_wire.sym} 400 -460 0 1 {name=l36 lab=C1}
N 0 -530 0 -440 {}
N 0 -440 0 -390 {}
T {cascode of Q1
2/1: VCE 0.8 V at any VDD,
weak inversion} 60 -665 0 0 0.2 0.2 {}
T {cascode of Q2
as MN1} -100 -575 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -620 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -620 0 1 {name=l37 lab=VSS}
T {cascode bias VCG
0.3/1: the cascodes'
density at 0.16 uA} 1255 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -800 0 1 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -800 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -800 100 -800 {}
N 100 -800 360 -800 {}
N 100 -800 100 -740 {}
N 100 -740 0 -740 {}
N 0 -900 0 -830 {}
N 0 -830 0 -800 {}
N 400 -900 400 -830 {}
N 400 -830 400 -800 {}
N 0 -770 0 -740 {}
N 0 -740 0 -590 {}
T {mirror diode
2/8: 1.1 uA, long L for
matching, ro and flicker} 40 -885 0 0 0.2 0.2 {}
T {mirror output into D1} 470 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -800 0 0 {name=MP4 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -800 0 0 {name=l38 lab=IBP}
N 1240 -900 1240 -830 {}
N 1240 -830 1240 -800 {}
N 1240 -770 1240 -720 {}
N 1240 -720 1240 -650 {}
N 1200 -620 1180 -620 {}
N 1180 -620 1180 -720 {}
N 1180 -720 1240 -720 {}
C {lab_wire.sym} 1210 -720 0 0 {name=l39 lab=VCG}
T {0.3/8: 0.16 uA
for VCG} 1300 -870 0 0 0.2 0.2 {}
N 400 -770 400 -680 {}
N 400 -680 400 -590 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CD model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
N 400 -680 480 -680 {}
N 480 -680 600 -680 {}
N 600 -680 720 -680 {}
N 720 -680 880 -680 {}
C {lab_wire.sym} 660 -680 0 0 {name=l40 lab=D1}
N 600 -680 600 -330 {}
N 600 -270 600 0 {}
T {1.0 pF: dominant pole on D1,
389 uV at fast_hot, wakes
in 4-8 us, see the note
bandgap-noise-against-wakeup} 640 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -680 0 0 {name=MNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -680 0 1 {name=l41 lab=VSS}
N 920 -710 920 -900 {}
N 920 -650 920 -500 {}
N 920 -500 1100 -500 {}
N 1100 -500 1240 -500 {}
N 1240 -590 1240 -500 {}
N 1240 -500 1400 -500 {}
N 1400 -500 1700 -500 {}
N 1700 -500 2160 -500 {}
C {lab_wire.sym} 1550 -500 0 0 {name=l42 lab=VBG}
T {output follower
2/1: 0.34 uA, pole
above 5 MHz} 935 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -800 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -840 -800 0 0 {name=l43 lab=EN}
N -800 -900 -800 -830 {}
N -800 -830 -800 -800 {}
T {start-up set
while off} -760 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -640 0 0 {name=MS l=60u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -640 0 1 {name=l44 lab=VSS}
T {start-up pull
0.5/60: a few uA on IBP} -500 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -540 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -540 0 0 {name=l45 lab=EN}
N -600 -540 -600 -510 {}
N -600 -510 -600 -480 {}
C {lab_pin.sym} -600 -480 0 1 {name=l46 lab=VSS}
N -600 -610 -600 -570 {}
C {lab_wire.sym} -600 -590 0 1 {name=l47 lab=SX}
T {start-up path
open while off} -500 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 -600 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -600 0 0 {name=l48 lab=K}
N -800 -600 -800 -570 {}
N -800 -570 -800 -520 {}
C {lab_pin.sym} -800 -520 0 1 {name=l49 lab=VSS}
T {start-up release
1/1: 24 times the core
sense against MP5} -860 -490 0 1 0.2 0.2 {}
N -900 -700 -800 -700 {}
N -800 -700 -660 -700 {}
N -660 -700 -660 -640 {}
N -660 -640 -640 -640 {}
N -800 -770 -800 -700 {}
N -800 -630 -800 -700 {}
C {lab_wire.sym} -900 -700 0 0 {name=l51 lab=SU}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -800 0 0 {name=MP5 l=24u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1040 -800 0 0 {name=l50 lab=IBP}
N -1000 -900 -1000 -830 {}
N -1000 -830 -1000 -800 {}
T {SU pull-up
0.3/24: 1/20 of the
mirror's current} -1090 -870 0 1 0.2 0.2 {}
N -1000 -770 -1000 -700 {}
N -1000 -700 -900 -700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -800 0 0 {name=MPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -800 0 0 {name=l52 lab=EN}
N -400 -900 -400 -830 {}
N -400 -830 -400 -800 {}
T {off: IBP to VDD} -300 -800 0 0 0.2 0.2 {}
N 0 -740 -200 -740 {}
N -200 -740 -400 -740 {}
N -400 -740 -600 -740 {}
N -400 -770 -400 -740 {}
N -600 -670 -600 -740 {}
C {lab_wire.sym} -500 -740 0 0 {name=l53 lab=IBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -560 0 0 {name=MND3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -560 0 0 {name=l54 lab=ENB}
N 720 -680 720 -590 {}
N 720 -560 720 -530 {}
C {lab_pin.sym} 720 -530 0 1 {name=l55 lab=VSS}
T {off: follower
gate to VSS} 745 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -400 0 0 {name=MND1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -400 0 0 {name=l56 lab=ENB}
N 1400 -500 1400 -430 {}
N 1400 -400 1400 -370 {}
N 1400 -370 1400 0 {}
T {off: VBG to VSS} 1420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -620 0 0 {name=MND2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -620 0 0 {name=l57 lab=ENB}
N 1240 -720 1440 -720 {}
N 1440 -720 1440 -650 {}
N 1440 -620 1440 -590 {}
C {lab_pin.sym} 1440 -590 0 1 {name=l58 lab=VSS}
T {off: VCG to VSS} 1470 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=CW_VBG model=cparasitic C=20f spiceprefix=X}
N 1100 -500 1100 -430 {}
N 1100 -370 1100 0 {}
T {estimated wire
load on VBG} 1120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 -280 0 0 {name=CW_BASE model=cparasitic C=10f spiceprefix=X}
N 1860 -340 1860 -310 {}
C {lab_pin.sym} 1860 -250 0 1 {name=l59 lab=VSS}
T {estimated wire
load on BASE} 1930 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 -620 0 0 {name=CW_D1 model=cparasitic C=5f spiceprefix=X}
N 480 -680 480 -650 {}
C {lab_pin.sym} 480 -590 0 1 {name=l60 lab=VSS}
T {estimated wire
load on D1} 500 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -680 0 0 {name=CW_IBP model=cparasitic C=10f spiceprefix=X}
N -200 -740 -200 -710 {}
C {lab_pin.sym} -200 -650 0 1 {name=l61 lab=VSS}
T {estimated wire
load on IBP} -185 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 -90 0 0 {name=CW_EC model=cparasitic C=5f spiceprefix=X}
N 250 -150 250 -120 {}
N 250 -60 250 0 {}
T {estimated wire
load on EC} 230 -80 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1470 -520 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1490 -520 0 0 {name=l62 lab=QB}
C {lab_pin.sym} -1450 -520 0 1 {name=l63 lab=VSS}
N -1450 -490 -1450 -470 {}
C {lab_pin.sym} -1450 -470 0 1 {name=l64 lab=E2}
T {core sense, a 25th Q2 unit:
46 nA once the core conducts} -1400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1470 -620 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1490 -620 0 0 {name=l65 lab=VCG}
C {lab_pin.sym} -1450 -620 0 1 {name=l66 lab=VSS}
N -1450 -590 -1450 -550 {}
C {lab_wire.sym} -1450 -570 0 1 {name=l67 lab=CS}
T {cascode of QS
as MN2: QS never saturates} -1400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1470 -800 0 0 {name=MPS l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1450 -900 -1450 -830 {}
N -1450 -830 -1450 -800 {}
N -1450 -770 -1450 -740 {}
N -1450 -740 -1450 -650 {}
N -1510 -740 -1450 -740 {}
N -1510 -800 -1510 -740 {}
N -1550 -800 -1510 -800 {}
N -1510 -800 -1490 -800 {}
C {lab_wire.sym} -1480 -740 0 0 {name=l68 lab=GS}
T {QS's load
0.5/4} -1400 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1570 -800 0 1 {name=MPO l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1590 -900 -1590 -830 {}
N -1590 -830 -1590 -800 {}
N -1590 -770 -1590 -680 {}
N -1590 -680 -1590 -650 {}
C {lab_wire.sym} -1590 -700 0 0 {name=l69 lab=K}
T {1:1 copy into K} -1640 -870 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1610 -620 0 0 {name=MKR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1630 -620 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} -1590 -620 0 1 {name=l71 lab=VSS}
N -1590 -590 -1590 -560 {}
C {lab_pin.sym} -1590 -560 0 1 {name=l72 lab=VSS}
T {K low while off} -1640 -560 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 -620 0 0 {name=MNK l=12u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -620 0 1 {name=l73 lab=VSS}
N -1780 -650 -1780 -680 {}
N -1780 -680 -1590 -680 {}
N -1840 -620 -1820 -620 {}
N -1840 -620 -1840 -680 {}
N -1840 -680 -1780 -680 {}
N -1780 -590 -1780 -560 {}
C {lab_pin.sym} -1780 -560 0 1 {name=l74 lab=VSS}
T {K diode
0.5/12: MSN is 24 times} -1860 -560 0 1 0.2 0.2 {}
