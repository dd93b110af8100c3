v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_rampref.sch
Flat plus PTAT reference for the ramp sink
============================================================} -600 -460 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -600 300 0 1 {name=p1 lab=VSS}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 380 0 0 {name=p3 lab=ENB}
C {ipin.sym} -600 100 0 0 {name=p4 lab=IBP}
C {opin.sym} 1000 -120 0 0 {name=p5 lab=IBR}
N -600 -300 820 -300 {}
N -600 300 720 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MI0 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 200 -180 230 {}
N -180 230 -180 300 {}
N -220 200 -240 200 {}
N -240 100 -240 200 {}
N -600 100 -380 100 {}
N -380 100 -240 100 {}
N -240 100 -180 100 {}
N -180 100 -180 170 {}
T {diode, 2 units of 2u/4u
100 nA PTAT in} -260 220 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MOFF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -420 200 0 0 {name=l2 lab=ENB}
N -380 200 -380 230 {}
N -380 230 -380 300 {}
N -380 100 -380 170 {}
T {off: IBP to VSS} -480 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MI1 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l3 lab=IBP}
N 120 200 120 230 {}
N 120 230 120 300 {}
N 120 -170 120 170 {}
T {1/8 of IBP} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MP1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -300 120 -230 {}
N 120 -230 120 -200 {}
N 80 -200 60 -200 {}
N 60 -200 60 -120 {}
N -80 -120 60 -120 {}
N 60 -120 120 -120 {}
C {lab_wire.sym} 0 -120 0 0 {name=l4 lab=VBP}
T {PMOS diode} 140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MOFF2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=l5 lab=EN}
N -80 -300 -80 -230 {}
N -80 -230 -80 -200 {}
N -80 -170 -80 -120 {}
T {off: VBP to VDD} -220 -250 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=VBP}
N 320 -300 320 -230 {}
N 320 -230 320 -200 {}
T {14 nA into MF1} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 1 {name=MF1 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 200 320 230 {}
N 320 230 320 300 {}
N 320 -170 320 0 {}
N 320 0 320 60 {}
N 320 60 320 170 {}
C {lab_wire.sym} 320 -80 0 1 {name=l7 lab=DRIVE}
T {deep weak inversion,
VGS about 0.44 V} 300 250 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MOFF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=ENB}
N 220 200 220 230 {}
N 220 230 220 300 {}
N 220 60 220 170 {}
N 220 60 320 60 {}
T {off: DRIVE to VSS} 180 40 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 1 {name=l9 lab=VSS}
N 320 0 480 0 {}
N 520 30 520 100 {}
N 520 100 520 170 {}
N 360 200 420 200 {}
N 420 100 420 200 {}
N 420 100 520 100 {}
C {lab_wire.sym} 470 100 0 0 {name=l10 lab=RS}
T {source follower} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RF w=0.5u l=3150u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 230 520 300 {}
T {0.5/3150: 10.3 MOhm,
43 nA at typical} 540 190 0 0 0.2 0.2 {}
T {Mirror RF's current 1:2 to the out, not near 1:1, to keep
the cell's own current near 100 nA; RF is longer for it.} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MF3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -300 520 -230 {}
N 520 -230 520 -200 {}
N 480 -200 460 -200 {}
N 460 -200 460 -120 {}
N 460 -120 520 -120 {}
N 520 -170 520 -120 {}
N 520 -120 520 -30 {}
N 520 -120 660 -120 {}
N 660 -120 720 -120 {}
C {lab_wire.sym} 600 -120 0 0 {name=l11 lab=VFP}
T {PMOS diode, 1 unit
of 2u/4u: RF plus
the PTAT share} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MOFF4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=EN}
N 660 -300 660 -230 {}
N 660 -230 660 -200 {}
N 660 -170 660 -120 {}
T {off: VFP to VDD} 680 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MI2 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l13 lab=IBP}
N 720 200 720 230 {}
N 720 230 720 300 {}
N 720 -120 720 170 {}
T {1/10 of IBP: PTAT
share, 20% at the out} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MO1 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=VFP}
N 820 -300 820 -230 {}
N 820 -230 820 -200 {}
N 820 -170 820 -120 {}
N 820 -120 1000 -120 {}
T {out: 2 units, 124 nA
ramp sink diode} 840 -100 0 0 0.2 0.2 {}
