v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_lvldn.sch
Comparator shifter from VDD to VDDL with auto-zero
============================================================} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 1 {name=P_VDDL lab=VDDL}
C {iopin.sym} -200 200 0 1 {name=P_VSS lab=VSS}
C {ipin.sym} -200 20 0 0 {name=P_IN lab=IN}
C {opin.sym} 840 20 0 0 {name=P_OUT lab=OUT}
N -200 -160 540 -160 {}
N -200 200 540 200 {}
N -200 20 -60 20 {}
N -60 -60 -60 100 {}
N -60 -60 -20 -60 {}
N -60 100 -20 100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -160 20 -90 {}
N 20 -90 20 -60 {}
T {MP1 2/0.45: with long MN1, trip point
0.55-0.8 V, between 0.4 and 2.0 V
thick oxide for IN up to 3.6 V} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 130 20 200 {}
N 20 100 20 130 {}
T {MN1 0.5/2, long: lowers the trip point
at IN = 0.4 V: 1 pA at ss/-40 C,
14 nA at ff/105 C} 100 80 0 0 0.2 0.2 {}
N 20 -30 20 20 {}
N 20 20 20 70 {}
N 20 20 360 20 {}
N 360 20 460 20 {}
C {lab_wire.sym} 200 20 0 0 {name=l1 lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -160 540 -90 {}
N 540 -90 540 -60 {}
T {MP2: second inverter
restores edge and polarity} 620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 130 540 200 {}
N 540 100 540 130 {}
T {MN2: second inverter} 620 80 0 0 0.2 0.2 {}
N 460 -60 460 100 {}
N 460 -60 500 -60 {}
N 460 100 500 100 {}
N 540 -30 540 20 {}
N 540 20 540 70 {}
N 540 20 840 20 {}
C {sg13g2_pr/cap_cpara.sym} 360 100 0 0 {name=CN1 model=cparasitic C=1f spiceprefix=X}
N 360 20 360 70 {}
N 360 130 360 200 {}
T {CN1: estimated wire
load of N1} 380 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 320 0 0 {name=P_AZ lab=AZ}
N -200 320 180 320 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MAZ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 350 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 320 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MAZ: auto-zero in calibration
AZ high ties IN to N1, so OUT rests
at the first inverter's trip point
0.5/0.45, gate at VDD: 2.4 V of drive
at a 0.6 V node} 300 290 0 0 0.2 0.2 {}
