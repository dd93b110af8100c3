v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_ibias.sch
Constant-gm bias with start-up kick
============================================================} -600 -460 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -600 300 0 1 {name=p1 lab=VSS}
C {ipin.sym} -600 -40 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 200 0 0 {name=p3 lab=ENB}
C {opin.sym} 1000 -120 0 0 {name=p4 lab=IBOTA}
C {opin.sym} 1220 -120 0 0 {name=p5 lab=IBCN}
C {opin.sym} 1000 0 0 0 {name=p6 lab=IBCP}
C {opin.sym} 1520 -120 0 0 {name=p7 lab=IBRMP}
N -600 -300 1440 -300 {}
N -600 300 920 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 100 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 100 400 130 {}
N 400 130 400 300 {}
T {beta multiplier 1x
2 units of 2u/2u,
weak inversion} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=MN2 l=2u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l1 lab=VSS}
T {8x: I = n UT ln(8)/R} 180 30 0 1 0.2 0.2 {}
N 240 100 300 100 {}
N 300 100 360 100 {}
N 300 40 300 100 {}
N 300 40 400 40 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 130 200 170 {}
C {lab_wire.sym} 200 150 0 0 {name=l2 lab=RS}
N 200 230 200 300 {}
T {0.5/600: sets
200 nA} 180 190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MP1 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -300 400 -230 {}
N 400 -230 400 -200 {}
T {PMOS mirror 1:1
2 units of 2u/4u} 480 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 1 {name=MP2 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -300 200 -230 {}
N 200 -230 200 -200 {}
T {PMOS diode} 130 -250 0 1 0.2 0.2 {}
N 240 -200 300 -200 {}
N 300 -200 360 -200 {}
N 300 -200 300 -140 {}
N 200 -140 300 -140 {}
N 200 -170 200 -140 {}
N 200 -140 200 -100 {}
N 200 -100 200 70 {}
N 400 -170 400 40 {}
N 400 40 400 70 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MO1 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l3 lab=VBP}
N 920 -300 920 -230 {}
N 920 -230 920 -200 {}
N 920 -170 920 -120 {}
N 920 -120 1000 -120 {}
T {out: 200 nA
OTA bias diode} 940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -200 0 0 {name=MO2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -200 0 0 {name=l4 lab=VBP}
N 1140 -300 1140 -230 {}
N 1140 -230 1140 -200 {}
N 1140 -170 1140 -120 {}
N 1140 -120 1220 -120 {}
T {out: 100 nA
OTA NMOS cascode} 1160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MO3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 100 920 130 {}
N 920 130 920 300 {}
N 840 40 840 100 {}
N 840 100 880 100 {}
N 920 70 920 0 {}
N 920 0 1000 0 {}
T {out: 100 nA
OTA PMOS cascode} 940 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -200 0 0 {name=MO4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -200 0 0 {name=l5 lab=VBP}
N 1440 -300 1440 -230 {}
N 1440 -230 1440 -200 {}
N 1440 -170 1440 -120 {}
N 1440 -120 1520 -120 {}
T {out: 100 nA
ramp sink diode} 1460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 20 0 0 {name=CK model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N -600 -40 -400 -40 {}
N -400 -40 -400 -10 {}
N -400 50 -400 80 {}
N -400 80 -280 80 {}
N -280 80 -100 80 {}
N -100 80 -20 80 {}
C {lab_wire.sym} -200 80 0 0 {name=l6 lab=S}
T {kick: 74 fF from EN} -420 -25 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 80 20 110 {}
N 20 110 20 300 {}
N 20 -100 20 50 {}
T {start-up pull on VBP
while S is high} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 200 0 0 {name=MLK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 200 0 0 {name=l7 lab=VBN}
N -100 200 -100 230 {}
N -100 230 -100 300 {}
N -100 80 -100 170 {}
T {drains S once
the bias runs} -80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MRS l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 200 -280 230 {}
N -280 230 -280 300 {}
N -280 80 -280 170 {}
N -600 200 -320 200 {}
T {holds S low when off
0.5/10: too weak to
shunt the kick} -500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -200 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -160 -300 -160 -230 {}
N -160 -230 -160 -200 {}
N -400 -40 -400 -200 {}
N -400 -200 -200 -200 {}
N -160 -170 -160 -100 {}
N -160 -100 20 -100 {}
N 20 -100 200 -100 {}
C {lab_wire.sym} 80 -100 0 0 {name=l8 lab=VBP}
T {off: VBP to VDD} -80 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l9 lab=ENB}
N 640 200 640 230 {}
N 640 230 640 300 {}
N 640 40 640 170 {}
N 400 40 640 40 {}
N 640 40 840 40 {}
C {lab_wire.sym} 460 40 0 0 {name=l10 lab=VBN}
T {off: VBN to VSS} 660 250 0 0 0.2 0.2 {}
