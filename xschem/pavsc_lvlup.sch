v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_lvlup.sch
Level shifter from VDDL logic to VDD
============================================================} -560 -480 0 0 0.3 0.3 {}
C {iopin.sym} -560 -200 0 1 {name=P_VDD lab=VDD}
C {iopin.sym} -120 60 0 1 {name=P_VDDL lab=VDDL}
C {iopin.sym} -560 300 0 1 {name=P_VSS lab=VSS}
C {ipin.sym} -120 240 0 0 {name=P_IN lab=IN}
C {opin.sym} 840 -40 0 0 {name=P_OUT lab=OUT}
C {opin.sym} -560 -40 0 1 {name=P_OUTB lab=OUTB}
N -560 -200 700 -200 {}
N -560 300 700 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 60 0 0 {name=MN1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 60 280 90 {}
N 280 90 280 300 {}
N 200 60 240 60 {}
N 200 60 200 240 {}
T {MN1 3/0.45: 120 uA against 20 uA
of MP1 at 1.08 V and ss/-40 C,
flips down to VDDL = 0.9 V} 300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 60 0 0 {name=MN2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 60 0 1 {name=l1 lab=VSS}
N -120 60 0 60 {}
N -120 240 40 240 {}
N 40 90 40 240 {}
N 40 240 200 240 {}
T {MN2 3/0.45: source-driven by IN,
no VDDL inverter
Drive IN from a logic output, because
it sinks MN2's current while B falls.} -120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -100 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -200 280 -130 {}
N 280 -130 280 -100 {}
T {MP1 0.5/2: weak, so MN1 and MN2
win at every corner} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -100 0 1 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -200 40 -130 {}
N 40 -130 40 -100 {}
T {MP2: as MP1} -40 -120 0 1 0.2 0.2 {}
N 80 -100 280 -40 {}
N 240 -100 40 -40 {}
N 280 -70 280 -40 {}
N 280 -40 280 30 {}
N 40 -70 40 -40 {}
N 40 -40 40 30 {}
N 280 -40 600 -40 {}
N 600 -40 640 -40 {}
C {lab_wire.sym} 400 -40 0 0 {name=l2 lab=A}
N 40 -40 -220 -40 {}
N -220 -40 -280 -40 {}
C {lab_wire.sym} -100 -40 0 0 {name=l3 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 60 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 60 700 90 {}
N 700 90 700 300 {}
T {MN3: OUT driver
2/0.45: 0.5 pF of switch
gates in 3-6 ns} 780 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -100 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -200 700 -130 {}
N 700 -130 700 -100 {}
T {MP3: OUT driver
4/0.45: equal edges} 780 -150 0 0 0.2 0.2 {}
N 640 -100 660 -100 {}
N 640 60 660 60 {}
N 640 -100 640 -40 {}
N 640 -40 640 60 {}
N 700 -70 700 -40 {}
N 700 -40 700 30 {}
N 700 -40 840 -40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 60 0 1 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -360 60 -360 90 {}
N -360 90 -360 300 {}
T {MN4: OUTB driver, as MN3} -440 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -100 0 1 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -360 -200 -360 -130 {}
N -360 -130 -360 -100 {}
T {MP4: OUTB driver, as MP3} -440 -150 0 1 0.2 0.2 {}
N -300 -100 -320 -100 {}
N -300 60 -320 60 {}
N -300 -100 -300 -40 {}
N -300 -40 -300 60 {}
N -280 -40 -300 -40 {}
N -360 -70 -360 -40 {}
N -360 -40 -360 30 {}
N -360 -40 -560 -40 {}
C {sg13g2_pr/cap_cpara.sym} 600 130 0 0 {name=CA model=cparasitic C=2f spiceprefix=X}
N 600 -40 600 100 {}
N 600 160 600 300 {}
T {CA: estimated wire
load of latch node A} 500 190 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 130 0 0 {name=CB model=cparasitic C=2f spiceprefix=X}
N -220 -40 -220 100 {}
N -220 160 -220 300 {}
T {CB: estimated wire
load of latch node B} -200 170 0 0 0.2 0.2 {}
