v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xschem/pavsc_caparray.sch
Sampling array C_S and feedback capacitor C_A
============================================================} -80 -330 0 0 0.3 0.3 {}
C {iopin.sym} 560 130 0 0 {name=p_BP0 lab=BP0}
C {iopin.sym} 760 130 0 0 {name=p_BP1 lab=BP1}
C {iopin.sym} 1090 130 0 0 {name=p_BP2 lab=BP2}
C {iopin.sym} 1680 130 0 0 {name=p_BP3 lab=BP3}
C {iopin.sym} 2790 130 0 0 {name=p_BP4 lab=BP4}
C {iopin.sym} -80 0 0 1 {name=p_X lab=X}
C {iopin.sym} 4160 130 0 0 {name=p_OUTA lab=OUTA}
C {iopin.sym} -80 -150 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CCS0_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 0 0 0 30 {lab=X}
N 0 90 0 130 {lab=BP0}
C {sg13g2_pr/cap_cmim.sym} 130 60 0 0 {name=CCS0_2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 130 0 130 30 {lab=X}
N 130 90 130 130 {lab=BP0}
C {sg13g2_pr/cap_cmim.sym} 260 60 0 0 {name=CCS0_3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 260 0 260 30 {lab=X}
N 260 90 260 130 {lab=BP0}
C {sg13g2_pr/cap_cmim.sym} 390 60 0 0 {name=CCS0_4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 390 0 390 30 {lab=X}
N 390 90 390 130 {lab=BP0}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=CCS0_5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 520 0 520 30 {lab=X}
N 520 90 520 130 {lab=BP0}
N 0 130 130 130 {lab=BP0}
N 130 130 260 130 {lab=BP0}
N 260 130 390 130 {lab=BP0}
N 390 130 520 130 {lab=BP0}
N 520 130 560 130 {lab=BP0}
T {C_S0: always in, 5 units
unit 16.3 x 16.3 um, 0.40 pF} -20 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 60 0 0 {name=CCS1_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 720 0 720 30 {lab=X}
N 720 90 720 130 {lab=BP1}
N 720 130 760 130 {lab=BP1}
T {C_S1: code bit 0
1 unit, array centre} 700 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 920 60 0 0 {name=CCS2_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 920 0 920 30 {lab=X}
N 920 90 920 130 {lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 1050 60 0 0 {name=CCS2_2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1050 0 1050 30 {lab=X}
N 1050 90 1050 130 {lab=BP2}
N 920 130 1050 130 {lab=BP2}
N 1050 130 1090 130 {lab=BP2}
T {C_S2: code bit 1
2 units} 900 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 60 0 0 {name=CCS3_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1250 0 1250 30 {lab=X}
N 1250 90 1250 130 {lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=CCS3_2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1380 0 1380 30 {lab=X}
N 1380 90 1380 130 {lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 1510 60 0 0 {name=CCS3_3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1510 0 1510 30 {lab=X}
N 1510 90 1510 130 {lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 1640 60 0 0 {name=CCS3_4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1640 0 1640 30 {lab=X}
N 1640 90 1640 130 {lab=BP3}
N 1250 130 1380 130 {lab=BP3}
N 1380 130 1510 130 {lab=BP3}
N 1510 130 1640 130 {lab=BP3}
N 1640 130 1680 130 {lab=BP3}
T {C_S3: code bit 2, 4 units} 1230 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1840 60 0 0 {name=CCS4_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1840 0 1840 30 {lab=X}
N 1840 90 1840 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 1970 60 0 0 {name=CCS4_2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 1970 0 1970 30 {lab=X}
N 1970 90 1970 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2100 60 0 0 {name=CCS4_3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2100 0 2100 30 {lab=X}
N 2100 90 2100 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2230 60 0 0 {name=CCS4_4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2230 0 2230 30 {lab=X}
N 2230 90 2230 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2360 60 0 0 {name=CCS4_5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2360 0 2360 30 {lab=X}
N 2360 90 2360 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2490 60 0 0 {name=CCS4_6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2490 0 2490 30 {lab=X}
N 2490 90 2490 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2620 60 0 0 {name=CCS4_7 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2620 0 2620 30 {lab=X}
N 2620 90 2620 130 {lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 2750 60 0 0 {name=CCS4_8 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2750 0 2750 30 {lab=X}
N 2750 90 2750 130 {lab=BP4}
N 1840 130 1970 130 {lab=BP4}
N 1970 130 2100 130 {lab=BP4}
N 2100 130 2230 130 {lab=BP4}
N 2230 130 2360 130 {lab=BP4}
N 2360 130 2490 130 {lab=BP4}
N 2490 130 2620 130 {lab=BP4}
N 2620 130 2750 130 {lab=BP4}
N 2750 130 2790 130 {lab=BP4}
T {C_S4: code bit 3, 8 units} 1820 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2950 60 0 0 {name=CCA_1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 2950 0 2950 30 {lab=X}
N 2950 90 2950 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3080 60 0 0 {name=CCA_2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3080 0 3080 30 {lab=X}
N 3080 90 3080 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3210 60 0 0 {name=CCA_3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3210 0 3210 30 {lab=X}
N 3210 90 3210 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3340 60 0 0 {name=CCA_4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3340 0 3340 30 {lab=X}
N 3340 90 3340 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3470 60 0 0 {name=CCA_5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3470 0 3470 30 {lab=X}
N 3470 90 3470 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3600 60 0 0 {name=CCA_6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3600 0 3600 30 {lab=X}
N 3600 90 3600 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3730 60 0 0 {name=CCA_7 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3730 0 3730 30 {lab=X}
N 3730 90 3730 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3860 60 0 0 {name=CCA_8 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3860 0 3860 30 {lab=X}
N 3860 90 3860 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 3990 60 0 0 {name=CCA_9 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 3990 0 3990 30 {lab=X}
N 3990 90 3990 130 {lab=OUTA}
C {sg13g2_pr/cap_cmim.sym} 4120 60 0 0 {name=CCA_10 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
N 4120 0 4120 30 {lab=X}
N 4120 90 4120 130 {lab=OUTA}
N 2950 130 3080 130 {lab=OUTA}
N 3080 130 3210 130 {lab=OUTA}
N 3210 130 3340 130 {lab=OUTA}
N 3340 130 3470 130 {lab=OUTA}
N 3470 130 3600 130 {lab=OUTA}
N 3600 130 3730 130 {lab=OUTA}
N 3730 130 3860 130 {lab=OUTA}
N 3860 130 3990 130 {lab=OUTA}
N 3990 130 4120 130 {lab=OUTA}
N 4120 130 4160 130 {lab=OUTA}
T {C_A: 10 units, 4 pF
feedback from OUTA to X} 2930 170 0 0 0.25 0.25 {}
N -80 0 0 0 {lab=X}
N 0 0 130 0 {lab=X}
N 130 0 260 0 {lab=X}
N 260 0 390 0 {lab=X}
N 390 0 520 0 {lab=X}
N 520 0 720 0 {lab=X}
N 720 0 920 0 {lab=X}
N 920 0 1050 0 {lab=X}
N 1050 0 1250 0 {lab=X}
N 1250 0 1380 0 {lab=X}
N 1380 0 1510 0 {lab=X}
N 1510 0 1640 0 {lab=X}
N 1640 0 1840 0 {lab=X}
N 1840 0 1970 0 {lab=X}
N 1970 0 2100 0 {lab=X}
N 2100 0 2230 0 {lab=X}
N 2230 0 2360 0 {lab=X}
N 2360 0 2490 0 {lab=X}
N 2490 0 2620 0 {lab=X}
N 2620 0 2750 0 {lab=X}
N 2750 0 2950 0 {lab=X}
N 2950 0 3080 0 {lab=X}
N 3080 0 3210 0 {lab=X}
N 3210 0 3340 0 {lab=X}
N 3340 0 3470 0 {lab=X}
N 3470 0 3600 0 {lab=X}
N 3600 0 3730 0 {lab=X}
N 3730 0 3860 0 {lab=X}
N 3860 0 3990 0 {lab=X}
N 3990 0 4120 0 {lab=X}
T {Leave the 33 dummy units out, because LVS drops shorted devices.
The layout ties both their plates and the substrate tap to VSS.} -40 -165 0 0 0.2 0.2 {}
