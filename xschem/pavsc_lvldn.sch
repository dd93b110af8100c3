v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pavsc_lvldn: the OTA's OUT (0..VDD) read onto VDDL by two thick-oxide inverters; OUT = 1 when IN is high. Trip point 0.55-0.8 V over the corners.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=P_VDDL lab=VDDL}
C {iopin.sym} -400 -370 0 0 {name=P_VSS lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=P_IN lab=IN}
C {opin.sym} -400 -310 0 0 {name=P_OUT lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=P_AZ lab=AZ}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {MP1: wide PMOS: with MN1 long, the trip point sits at 0.55-0.8 V over the corners, between 0.4 V and 2.0 V; thick oxide takes IN up to 3.6 V} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {MN1: long NMOS lowers the trip point; at IN = 0.4 V it leaks ~1 pA (ss/-40 C), ~14 nA (ff/105 C)} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDL}
T {MP2: second inverter restores the edge and the polarity (OUT = 1 when IN is high)} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {MN2: second inverter} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=CN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=VSS}
T {CN1: estimated wire load of N1} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MAZ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=AZ}
C {lab_pin.sym} 320 280 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 320 250 0 0 {name=l22 lab=VSS}
T {MAZ: auto-zero for calibration. With AZ high (VDD level) it ties IN to N1, so the OTA's OUT rests at the first inverter's own trip point; released, OUT leaves it by the sign of the offset, so a decision resolves offsets of either sign. Gate at VDD: 2.4 V of drive at a 0.6 V node} 240 310 0 0 0.2 0.2 {}
