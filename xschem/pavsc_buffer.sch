v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_buffer.sch
Five-transistor unity-gain sampling buffer
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p1 lab=VSS}
C {ipin.sym} -200 240 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=IN}
C {opin.sym} 780 40 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=IB}
N -200 -300 230 -300 {}
N -200 320 680 320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 -220 0 0 {name=MT l=8u w=3.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 230 -300 230 -250 {}
N 230 -250 230 -220 {}
N -200 -220 190 -220 {}
N 230 -190 230 -150 {}
T {tail 3.75/8, 1.9x the bandgap mirror: 1.9 uA typical,
1.3 uA slow_cold, slews 8 pF to 1.2 V in 7-9 us} 320 -270 0 0 0.2 0.2 {}
N -40 -150 60 -150 {}
N 60 -150 230 -150 {}
N 230 -150 400 -150 {}
C {lab_wire.sym} 150 -150 0 0 {name=l1 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -40 0 0 {name=MPA l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -150 60 -70 {}
N 60 -70 60 -40 {}
N -200 -40 20 -40 {}
T {input pair, well on source
10/4: weak inversion,
40 um2 for offset} -180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -40 0 1 {name=MPB l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -150 400 -70 {}
N 400 -70 400 -40 {}
T {input pair
(feedback side)} 440 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 120 0 1 {name=MNA l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 0 {name=l2 lab=VSS}
N 60 -10 60 40 {}
N 60 40 60 90 {}
N 60 40 140 40 {}
N 140 40 140 120 {}
N 100 120 140 120 {}
N 140 120 360 120 {}
C {lab_wire.sym} 100 40 0 0 {name=l3 lab=XA}
T {mirror diode
2/10: moderate inversion,
small input offset} -20 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 120 0 0 {name=MNB l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l4 lab=VSS}
N 400 -10 400 40 {}
N 400 40 400 90 {}
N 400 40 520 40 {}
N 520 40 680 40 {}
N 680 40 780 40 {}
T {mirror output
drains 0.55 V apart
at any VDD} 490 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 240 0 0 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 230 240 230 270 {}
N 230 270 230 320 {}
N 60 150 60 180 {}
N 400 150 400 180 {}
N 60 180 230 180 {}
N 230 180 400 180 {}
N 230 180 230 210 {}
C {lab_wire.sym} 150 180 0 0 {name=l5 lab=FT}
N -200 240 190 240 {}
T {enable footer
4/1: a few mV at 1.4 uA} 320 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 2 1 {name=RT w=0.5u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 440 -40 520 -40 {}
N 520 -40 520 -30 {}
C {lab_wire.sym} 470 -40 0 0 {name=l6 lab=INM}
N 520 30 520 40 {}
T {Keep RT, because the loop-gain
bench injects across it.
0.7 kOhm: pole above 1 GHz} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 100 0 0 {name=CW_OUT model=cparasitic C=30f spiceprefix=X}
N 680 40 680 70 {}
N 680 130 680 320 {}
T {estimated wire
load on OUT} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -40 -120 0 0 {name=CW_T model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 -90 0 0 {name=l7 lab=VSS}
T {estimated wire
load on T} -60 -140 0 1 0.2 0.2 {}
