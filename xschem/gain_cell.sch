v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell: one npn13G2 cascode with its bias, the match coils sit in the stage above} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=base}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=col}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=nb}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=rail}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vss}

T {cascode} 0 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {nx=2 gives the most gain at ss_hot near 2.3 mA} 40 10 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=col}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=k}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {cascode of the same size} 240 10 0 0 0.2 0.2 {}

C {coil.sym} 400 0 0 0 {name=LK l=2.8p}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=k}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=kc}
T {base lead to the decoupling} 440 10 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CK w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=kc}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {0.6 pF holds the cascode base at rf ground} 640 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RK w=1u l=0.77u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=rail}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=kc}
T {cascode base from the rail, 270 ohm keeps the rail off the decoupling} 840 10 0 0 0.2 0.2 {}

T {bias from the rail} 0 160 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RF w=1u l=9.615u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=rail}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=d}
T {feed of 2.5 kohm from the rail: the diode current grows as vbe falls, so the cell current does not fall at ss_hot} 40 310 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=RSH w=0.5u l=89.3u b=19 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l17 lab=d}
C {lab_pin.sym} 200 330 0 0 {name=l18 lab=vss}
T {about 25 kohm of rsil: steals less hot, which lifts ss_hot against tt by about 8%} 240 310 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=d}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=d}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=e}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vss}
T {mirror diode, half of q1} 440 310 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=R1 w=1u l=85.71u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=e}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=vss}
T {600 ohm sets a ratio near 15: 2.1 mA at tt from 145 uA} 640 310 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=R2 w=1u l=14.29u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=d}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=nb}
T {100 ohm base feed} 840 310 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CNB w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1000 330 0 0 {name=l28 lab=vss}
T {1 pF rf ground at the end of the shunt input coil} 1040 310 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CDEC w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l29 lab=rail}
C {lab_pin.sym} 1200 330 0 0 {name=l30 lab=vss}
T {local rail decoupling, 1.35 pF} 1240 310 0 0 0.2 0.2 {}
