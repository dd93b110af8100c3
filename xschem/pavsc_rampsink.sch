v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_rampsink.sch
Current-limited discharge of the bottom plates
============================================================} -500 -420 0 0 0.3 0.3 {}
C {iopin.sym} 1560 -240 0 0 {name=p0 lab=BP0}
C {iopin.sym} 1560 -200 0 0 {name=p1 lab=BP1}
C {iopin.sym} 1560 -160 0 0 {name=p2 lab=BP2}
C {iopin.sym} 1560 -120 0 0 {name=p3 lab=BP3}
C {iopin.sym} 1560 -80 0 0 {name=p4 lab=BP4}
C {ipin.sym} -500 -200 0 0 {name=p5 lab=RAMP}
C {ipin.sym} -500 -160 0 0 {name=p6 lab=RAMPB}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=SLOW}
C {ipin.sym} -500 -80 0 0 {name=p8 lab=SLOWB}
C {iopin.sym} -500 340 0 1 {name=p9 lab=VSS}
C {iopin.sym} -500 120 0 1 {name=p10 lab=IBR}
T {RAMPB: not used inside} -480 -170 0 0 0.2 0.2 {}
N -500 340 1400 340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MR0 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 200 -180 230 {}
N -180 230 -180 340 {}
N -220 200 -240 200 {}
N -240 120 -240 200 {}
N -500 120 -240 120 {}
N -240 120 -180 120 {}
N -180 120 -180 170 {}
N -180 0 -180 120 {}
N -180 0 20 0 {}
N 20 0 20 30 {}
T {diode, 2 units of 2u/4u
100 nA in, 50 nA a unit} -260 220 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR1 l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=IBR}
N 20 200 20 230 {}
N 20 230 20 340 {}
T {SLOW adds 6 units,
8 in all: 12.5 nA a unit} -170 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MSS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=SLOW}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
T {SLOW switch} 120 50 0 0 0.2 0.2 {}
N 20 90 20 130 {}
N 20 130 20 170 {}
N 20 130 160 130 {}
N 160 130 160 170 {}
C {lab_wire.sym} 100 130 0 0 {name=l4 lab=DR}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 200 0 0 {name=MSSB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 200 0 0 {name=l5 lab=SLOWB}
N 160 200 160 230 {}
N 160 230 160 340 {}
T {holds the spare
units' drain at VSS} 175 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MK0 l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=IBR}
N 360 200 360 230 {}
N 360 230 360 340 {}
T {sink BP0: 5 units, 250 nA
weak inversion to 0.1 V} 370 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 60 0 0 {name=MS0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 0 {name=l30 lab=RAMP}
C {lab_pin.sym} 360 60 0 1 {name=l40 lab=VSS}
N 360 90 360 170 {}
C {lab_wire.sym} 360 130 0 1 {name=l50 lab=NK0}
T {RAMP switch in series
drops under 5 mV} 405 105 0 0 0.2 0.2 {}
N 360 30 360 -240 {}
N 360 -240 1560 -240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MK1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=IBR}
N 620 200 620 230 {}
N 620 230 620 340 {}
T {sink BP1: 1 unit, 50 nA
weak inversion to 0.1 V} 630 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l31 lab=RAMP}
C {lab_pin.sym} 620 60 0 1 {name=l41 lab=VSS}
N 620 90 620 170 {}
C {lab_wire.sym} 620 130 0 1 {name=l51 lab=NK1}
T {RAMP switch in series
drops under 5 mV} 665 105 0 0 0.2 0.2 {}
N 620 30 620 -200 {}
N 620 -200 1560 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 200 0 0 {name=MK2 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 200 0 0 {name=l22 lab=IBR}
N 880 200 880 230 {}
N 880 230 880 340 {}
T {sink BP2: 2 units, 100 nA
weak inversion to 0.1 V} 890 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 60 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 60 0 0 {name=l32 lab=RAMP}
C {lab_pin.sym} 880 60 0 1 {name=l42 lab=VSS}
N 880 90 880 170 {}
C {lab_wire.sym} 880 130 0 1 {name=l52 lab=NK2}
T {RAMP switch in series
drops under 5 mV} 925 105 0 0 0.2 0.2 {}
N 880 30 880 -160 {}
N 880 -160 1560 -160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 0 {name=MK3 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 200 0 0 {name=l23 lab=IBR}
N 1140 200 1140 230 {}
N 1140 230 1140 340 {}
T {sink BP3: 4 units, 200 nA
weak inversion to 0.1 V} 1150 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 60 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 60 0 0 {name=l33 lab=RAMP}
C {lab_pin.sym} 1140 60 0 1 {name=l43 lab=VSS}
N 1140 90 1140 170 {}
C {lab_wire.sym} 1140 130 0 1 {name=l53 lab=NK3}
T {RAMP switch in series
drops under 5 mV} 1185 105 0 0 0.2 0.2 {}
N 1140 30 1140 -120 {}
N 1140 -120 1560 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 200 0 0 {name=MK4 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 200 0 0 {name=l24 lab=IBR}
N 1400 200 1400 230 {}
N 1400 230 1400 340 {}
T {sink BP4: 8 units, 400 nA
weak inversion to 0.1 V} 1410 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 60 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 60 0 0 {name=l34 lab=RAMP}
C {lab_pin.sym} 1400 60 0 1 {name=l44 lab=VSS}
N 1400 90 1400 170 {}
C {lab_wire.sym} 1400 130 0 1 {name=l54 lab=NK4}
T {RAMP switch in series
drops under 5 mV} 1445 105 0 0 0.2 0.2 {}
N 1400 30 1400 -80 {}
N 1400 -80 1560 -80 {}
