v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell: one npn13G2 cascode with its bias, the match coils sit in the stage above} -1000 -540 0 0 0.3 0.3 {}
C {iopin.sym} 860 120 0 1 {name=p1 lab=base}
C {iopin.sym} 1120 -80 0 0 {name=p2 lab=col}
C {iopin.sym} 240 -40 0 0 {name=p3 lab=nb}
C {iopin.sym} -1000 -360 0 1 {name=p4 lab=rail}
C {iopin.sym} -1000 260 0 1 {name=p5 lab=vss}
C {iopin.sym} 860 -440 0 1 {name=p6 lab=vcas}
N -1000 -360 -700 -360 {lab=rail}
N 860 -440 720 -440 {lab=vcas}
N -1000 260 -920 260 {lab=vss}
N -920 260 -700 260 {lab=vss}
N -700 260 -340 260 {lab=vss}
N -340 260 160 260 {lab=vss}
N 160 260 560 260 {lab=vss}
N 560 260 980 260 {lab=vss}

T {cascode} 560 -440 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 960 120 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
N 860 120 940 120 {lab=base}
N 980 150 980 260 {lab=vss}
N 980 120 1000 120 {lab=vss}
C {lab_pin.sym} 1000 120 0 1 {name=l1 lab=vss}
T {nx=2 at 2.1 mA at ss_hot, where more current buys little} 990 150 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 980 -30 980 -80 {lab=col}
N 980 -80 1120 -80 {lab=col}
N 980 30 980 90 {lab=m}
C {lab_wire.sym} 980 70 0 0 {name=l2 lab=m}
N 980 0 1000 0 {lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l3 lab=vss}
T {cascode of the same size} 990 30 0 0 0.2 0.2 {}

C {coil.sym} 720 -60 2 0 {name=LK l=2.8p}
N 720 -30 720 0 {lab=k}
N 720 0 940 0 {lab=k}
C {lab_wire.sym} 840 0 0 0 {name=l4 lab=k}
T {base lead to the decoupling} 740 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 560 10 0 0 {name=CK w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
N 560 40 560 260 {lab=vss}
T {0.6 pF holds the cascode base at rf ground} 580 60 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 720 -260 0 0 {name=RK w=1u l=0.77u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 720 -440 720 -290 {lab=vcas}
N 720 -230 720 -180 {lab=kc}
N 720 -180 720 -90 {lab=kc}
N 720 -180 560 -180 {lab=kc}
N 560 -180 560 -20 {lab=kc}
C {lab_wire.sym} 640 -180 0 0 {name=l5 lab=kc}
T {cascode base on vcas, 175 mV above the rail, which gives the lower device its vce; 270 ohm keeps vcas off the decoupling} 740 -330 0 0 0.2 0.2 {}

T {mirror fed from the rail} -920 -440 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} -700 -260 0 0 {name=RF w=1u l=15.416u b=0 m=1 model=rppd body=vss spiceprefix=X}
N -700 -360 -700 -290 {lab=rail}
N -700 -230 -700 -180 {lab=d}
N -700 -180 -700 -140 {lab=d}
N -700 -140 -700 -110 {lab=d}
T {4 kohm from the 1.2 V rail: the diode current grows as vbe falls, so the cell current rises hot and falls cold} -680 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -340 -40 0 0 {name=RSH w=0.5u l=130.897u b=19 model=rsil body=vss spiceprefix=X}
N -700 -180 -340 -180 {lab=d}
N -340 -180 160 -180 {lab=d}
N 160 -180 160 -150 {lab=d}
C {lab_wire.sym} -420 -180 0 0 {name=l6 lab=d}
N -340 -180 -340 -70 {lab=d}
N -340 -10 -340 260 {lab=vss}
T {35 kohm of rsil steals less hot, which lifts ss_hot against tt} -320 30 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} -720 -80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N -740 -80 -760 -80 {lab=d}
N -760 -80 -760 -140 {lab=d}
N -760 -140 -700 -140 {lab=d}
N -700 -80 -680 -80 {lab=vss}
C {lab_pin.sym} -680 -80 0 1 {name=l7 lab=vss}
T {mirror diode, half of q1} -690 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -700 40 0 0 {name=R1 w=1u l=291.881u b=0 m=1 model=rsil body=vss spiceprefix=X}
N -700 -50 -700 10 {lab=e}
C {lab_wire.sym} -700 -10 0 0 {name=l8 lab=e}
N -700 70 -700 260 {lab=vss}
T {2 kohm sets a ratio near 23: 1.87 mA at tt from 80 uA} -680 90 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 160 -120 0 0 {name=R2 w=1u l=14.29u b=0 m=1 model=rsil body=vss spiceprefix=X}
N 160 -90 160 -40 {lab=nb}
N 160 -40 240 -40 {lab=nb}
N 160 -40 160 90 {lab=nb}
T {100 ohm base feed} 290 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 160 120 0 0 {name=CNB w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
N 160 150 160 260 {lab=vss}
T {1 pF rf ground at the end of the shunt input coil} 180 160 0 0 0.2 0.2 {}

C {lab_pin.sym} 900 -600 0 0 {name=l10 lab=rail}
C {sg13g2_pr/rsil.sym} 960 -600 3 0 {name=RISO w=4u l=2.8u b=0 m=1 model=rsil body=vss spiceprefix=X}
N 900 -600 930 -600 {lab=rail}
N 990 -600 1040 -600 {lab=rl}
N 1040 -600 1120 -600 {lab=rl}
C {iopin.sym} 1120 -600 0 0 {name=p7 lab=rl}
T {5 ohm parts this cell's coil return from the shared rail} 880 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -440 0 0 {name=CDEC w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
N 1040 -600 1040 -470 {lab=rl}
N 1040 -410 1040 -380 {lab=vss}
C {lab_pin.sym} 1040 -380 0 1 {name=l9 lab=vss}
T {1.35 pF at the cold end of the collector coil} 1060 -480 0 0 0.2 0.2 {}
