v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
N -400 0 -360 0 {lab=in}
C {lab_pin.sym} -360 0 0 0 {name=l1 lab=in}
C {iopin.sym} -400 60 0 0 {name=p2 lab=out}
N -400 60 -360 60 {lab=out}
C {lab_pin.sym} -360 60 0 0 {name=l2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcc}
N -400 120 -360 120 {lab=vcc}
C {lab_pin.sym} -360 120 0 0 {name=l3 lab=vcc}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vss}
N -400 180 -360 180 {lab=vss}
C {lab_pin.sym} -360 180 0 0 {name=l4 lab=vss}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vbn}
N -400 240 -360 240 {lab=vbn}
C {lab_pin.sym} -360 240 0 0 {name=l5 lab=vbn}
T {bias reference} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 20 -110 20 -130 {lab=p0}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=p0}
N -20 -80 -40 -80 {lab=vbn}
C {lab_pin.sym} -40 -80 0 0 {name=l7 lab=vbn}
N 20 -50 20 -30 {lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vss}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 0 {name=l9 lab=vss}
T {one copy of iref from four master units} -40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -80 0 0 {name=M2 l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
N 280 -110 280 -130 {lab=vcc}
C {lab_pin.sym} 280 -130 0 0 {name=l10 lab=vcc}
N 240 -80 220 -80 {lab=p0}
C {lab_pin.sym} 220 -80 0 0 {name=l11 lab=p0}
N 280 -50 280 -30 {lab=p0}
C {lab_pin.sym} 280 -30 0 0 {name=l12 lab=p0}
N 280 -80 300 -80 {lab=vcc}
C {lab_pin.sym} 300 -80 0 0 {name=l13 lab=vcc}
T {wide, hv pmos needs 1 v of vgs at ss_cold} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -80 0 0 {name=M3 l=1u w=40u ng=8 m=4 model=sg13_hv_pmos spiceprefix=X}
N 540 -110 540 -130 {lab=vcc}
C {lab_pin.sym} 540 -130 0 0 {name=l14 lab=vcc}
N 500 -80 480 -80 {lab=p0}
C {lab_pin.sym} 480 -80 0 0 {name=l15 lab=p0}
N 540 -50 540 -30 {lab=d1}
C {lab_pin.sym} 540 -30 0 0 {name=l16 lab=d1}
N 540 -80 560 -80 {lab=vcc}
C {lab_pin.sym} 560 -80 0 0 {name=l17 lab=vcc}
T {200 ua into the first diode} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -80 0 0 {name=M4 l=1u w=40u ng=8 m=4 model=sg13_hv_pmos spiceprefix=X}
N 800 -110 800 -130 {lab=vcc}
C {lab_pin.sym} 800 -130 0 0 {name=l18 lab=vcc}
N 760 -80 740 -80 {lab=p0}
C {lab_pin.sym} 740 -80 0 0 {name=l19 lab=p0}
N 800 -50 800 -30 {lab=d2}
C {lab_pin.sym} 800 -30 0 0 {name=l20 lab=d2}
N 800 -80 820 -80 {lab=vcc}
C {lab_pin.sym} 820 -80 0 0 {name=l21 lab=vcc}
T {200 ua into the second diode} 740 -20 0 0 0.2 0.2 {}
T {cell 1} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 20 150 20 130 {lab=d1}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=d1}
N -20 180 -40 180 {lab=d1}
C {lab_pin.sym} -40 180 0 0 {name=l23 lab=d1}
N 20 210 20 230 {lab=e1}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=e1}
N 20 180 40 180 {lab=vss}
C {lab_pin.sym} 40 180 0 0 {name=l25 lab=vss}
T {mirror diode, 1/3 of the rf device} -40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 180 0 0 {name=R11 model=rsil w=1.0u l=75.71u b=0 m=1 body=vss spiceprefix=X}
N 260 150 260 130 {lab=e1}
C {lab_pin.sym} 260 130 0 0 {name=l26 lab=e1}
N 260 210 260 230 {lab=vss}
C {lab_pin.sym} 260 230 0 0 {name=l27 lab=vss}
T {rsil drop tracks vt, so ic holds over temperature} 220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 180 0 0 {name=R12 model=rppd w=1.0u l=7.47u b=0 m=1 body=vss spiceprefix=X}
N 520 150 520 130 {lab=d1}
C {lab_pin.sym} 520 130 0 0 {name=l28 lab=d1}
N 520 210 520 230 {lab=nb1}
C {lab_pin.sym} 520 230 0 0 {name=l29 lab=nb1}
T {bias feed to the base} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 180 0 0 {name=C11 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
N 780 150 780 130 {lab=nb1}
C {lab_pin.sym} 780 130 0 0 {name=l30 lab=nb1}
N 780 210 780 230 {lab=vss}
C {lab_pin.sym} 780 230 0 0 {name=l31 lab=vss}
T {rf ground for l11} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 180 0 0 {name=C12 model=cap_cmim w=19.83u l=19.83u m=1 spiceprefix=X}
N 1040 150 1040 130 {lab=in}
C {lab_pin.sym} 1040 130 0 0 {name=l32 lab=in}
N 1040 210 1040 230 {lab=a1}
C {lab_pin.sym} 1040 230 0 0 {name=l33 lab=a1}
T {dc block, input match} 1000 240 0 0 0.2 0.2 {}
C {coil.sym} 1300 180 0 0 {name=L11 l=62.5p}
N 1300 150 1300 130 {lab=a1}
C {lab_pin.sym} 1300 130 0 0 {name=l34 lab=a1}
N 1300 210 1300 230 {lab=nb1}
C {lab_pin.sym} 1300 230 0 0 {name=l35 lab=nb1}
T {shunt input match} 1260 240 0 0 0.2 0.2 {}
C {coil.sym} 0 440 0 0 {name=L12 l=13.7p}
N 0 410 0 390 {lab=a1}
C {lab_pin.sym} 0 390 0 0 {name=l36 lab=a1}
N 0 470 0 490 {lab=b1}
C {lab_pin.sym} 0 490 0 0 {name=l37 lab=b1}
T {series input match} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
N 280 410 280 390 {lab=m1}
C {lab_pin.sym} 280 390 0 0 {name=l38 lab=m1}
N 240 440 220 440 {lab=b1}
C {lab_pin.sym} 220 440 0 0 {name=l39 lab=b1}
N 280 470 280 490 {lab=vss}
C {lab_pin.sym} 280 490 0 0 {name=l40 lab=vss}
N 280 440 300 440 {lab=vss}
C {lab_pin.sym} 300 440 0 0 {name=l41 lab=vss}
T {nx=3 near peak ft at 4 ma} 220 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
N 540 410 540 390 {lab=c1}
C {lab_pin.sym} 540 390 0 0 {name=l42 lab=c1}
N 500 440 480 440 {lab=k1}
C {lab_pin.sym} 480 440 0 0 {name=l43 lab=k1}
N 540 470 540 490 {lab=m1}
C {lab_pin.sym} 540 490 0 0 {name=l44 lab=m1}
N 540 440 560 440 {lab=vss}
C {lab_pin.sym} 560 440 0 0 {name=l45 lab=vss}
T {cascode} 480 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=R13 model=rppd w=1.0u l=3.6u b=0 m=1 body=vss spiceprefix=X}
N 780 410 780 390 {lab=vcc}
C {lab_pin.sym} 780 390 0 0 {name=l46 lab=vcc}
N 780 470 780 490 {lab=k1}
C {lab_pin.sym} 780 490 0 0 {name=l47 lab=k1}
T {drops under 10 mv, keeps vce of q2} 740 500 0 0 0.2 0.2 {}
C {coil.sym} 1040 440 0 0 {name=L15 l=2.8p}
N 1040 410 1040 390 {lab=k1}
C {lab_pin.sym} 1040 390 0 0 {name=l48 lab=k1}
N 1040 470 1040 490 {lab=kc1}
C {lab_pin.sym} 1040 490 0 0 {name=l49 lab=kc1}
T {base coil to the decap adds 0.5 db} 1000 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=C13 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
N 1300 410 1300 390 {lab=kc1}
C {lab_pin.sym} 1300 390 0 0 {name=l50 lab=kc1}
N 1300 470 1300 490 {lab=vss}
C {lab_pin.sym} 1300 490 0 0 {name=l51 lab=vss}
T {cascode base decoupling} 1260 500 0 0 0.2 0.2 {}
C {coil.sym} 0 700 0 0 {name=L13 l=86.0p}
N 0 670 0 650 {lab=c1}
C {lab_pin.sym} 0 650 0 0 {name=l52 lab=c1}
N 0 730 0 750 {lab=vcc}
C {lab_pin.sym} 0 750 0 0 {name=l53 lab=vcc}
T {collector load} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 700 0 0 {name=R14 model=rppd w=1.0u l=6.98u b=0 m=1 body=vss spiceprefix=X}
N 260 670 260 650 {lab=c1}
C {lab_pin.sym} 260 650 0 0 {name=l54 lab=c1}
N 260 730 260 750 {lab=vcc}
C {lab_pin.sym} 260 750 0 0 {name=l55 lab=vcc}
T {output shunt keeps mu above 1 at ff_cold} 220 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 700 0 0 {name=C14 model=cap_cmim w=1.88u l=1.88u m=1 spiceprefix=X}
N 520 670 520 650 {lab=c1}
C {lab_pin.sym} 520 650 0 0 {name=l56 lab=c1}
N 520 730 520 750 {lab=o1}
C {lab_pin.sym} 520 750 0 0 {name=l57 lab=o1}
T {output series match} 480 760 0 0 0.2 0.2 {}
C {coil.sym} 780 700 0 0 {name=L14 l=75.7p}
N 780 670 780 650 {lab=o1}
C {lab_pin.sym} 780 650 0 0 {name=l58 lab=o1}
N 780 730 780 750 {lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l59 lab=vss}
T {output shunt match} 740 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 700 0 0 {name=C15 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1040 670 1040 650 {lab=vcc}
C {lab_pin.sym} 1040 650 0 0 {name=l60 lab=vcc}
N 1040 730 1040 750 {lab=vss}
C {lab_pin.sym} 1040 750 0 0 {name=l61 lab=vss}
T {local supply decoupling} 1000 760 0 0 0.2 0.2 {}
T {cell 2} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 20 930 20 910 {lab=d2}
C {lab_pin.sym} 20 910 0 0 {name=l62 lab=d2}
N -20 960 -40 960 {lab=d2}
C {lab_pin.sym} -40 960 0 0 {name=l63 lab=d2}
N 20 990 20 1010 {lab=e2}
C {lab_pin.sym} 20 1010 0 0 {name=l64 lab=e2}
N 20 960 40 960 {lab=vss}
C {lab_pin.sym} 40 960 0 0 {name=l65 lab=vss}
T {mirror diode, 1/3 of the rf device} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 960 0 0 {name=R21 model=rsil w=1.0u l=75.71u b=0 m=1 body=vss spiceprefix=X}
N 260 930 260 910 {lab=e2}
C {lab_pin.sym} 260 910 0 0 {name=l66 lab=e2}
N 260 990 260 1010 {lab=vss}
C {lab_pin.sym} 260 1010 0 0 {name=l67 lab=vss}
T {rsil drop tracks vt, so ic holds over temperature} 220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=R22 model=rppd w=1.0u l=7.47u b=0 m=1 body=vss spiceprefix=X}
N 520 930 520 910 {lab=d2}
C {lab_pin.sym} 520 910 0 0 {name=l68 lab=d2}
N 520 990 520 1010 {lab=nb2}
C {lab_pin.sym} 520 1010 0 0 {name=l69 lab=nb2}
T {bias feed to the base} 480 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=C21 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
N 780 930 780 910 {lab=nb2}
C {lab_pin.sym} 780 910 0 0 {name=l70 lab=nb2}
N 780 990 780 1010 {lab=vss}
C {lab_pin.sym} 780 1010 0 0 {name=l71 lab=vss}
T {rf ground for l21} 740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=C22 model=cap_cmim w=3.57u l=3.57u m=1 spiceprefix=X}
N 1040 930 1040 910 {lab=o1}
C {lab_pin.sym} 1040 910 0 0 {name=l72 lab=o1}
N 1040 990 1040 1010 {lab=a2}
C {lab_pin.sym} 1040 1010 0 0 {name=l73 lab=a2}
T {interstage dc block and match} 1000 1020 0 0 0.2 0.2 {}
C {coil.sym} 1300 960 0 0 {name=L21 l=62.5p}
N 1300 930 1300 910 {lab=a2}
C {lab_pin.sym} 1300 910 0 0 {name=l74 lab=a2}
N 1300 990 1300 1010 {lab=nb2}
C {lab_pin.sym} 1300 1010 0 0 {name=l75 lab=nb2}
T {shunt input match} 1260 1020 0 0 0.2 0.2 {}
C {coil.sym} 0 1220 0 0 {name=L22 l=13.7p}
N 0 1190 0 1170 {lab=a2}
C {lab_pin.sym} 0 1170 0 0 {name=l76 lab=a2}
N 0 1250 0 1270 {lab=b2}
C {lab_pin.sym} 0 1270 0 0 {name=l77 lab=b2}
T {series input match} -40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 1220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=3}
N 280 1190 280 1170 {lab=m2}
C {lab_pin.sym} 280 1170 0 0 {name=l78 lab=m2}
N 240 1220 220 1220 {lab=b2}
C {lab_pin.sym} 220 1220 0 0 {name=l79 lab=b2}
N 280 1250 280 1270 {lab=vss}
C {lab_pin.sym} 280 1270 0 0 {name=l80 lab=vss}
N 280 1220 300 1220 {lab=vss}
C {lab_pin.sym} 300 1220 0 0 {name=l81 lab=vss}
T {nx=3 near peak ft at 4 ma} 220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1220 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=3}
N 540 1190 540 1170 {lab=c2}
C {lab_pin.sym} 540 1170 0 0 {name=l82 lab=c2}
N 500 1220 480 1220 {lab=k2}
C {lab_pin.sym} 480 1220 0 0 {name=l83 lab=k2}
N 540 1250 540 1270 {lab=m2}
C {lab_pin.sym} 540 1270 0 0 {name=l84 lab=m2}
N 540 1220 560 1220 {lab=vss}
C {lab_pin.sym} 560 1220 0 0 {name=l85 lab=vss}
T {cascode} 480 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1220 0 0 {name=R23 model=rppd w=1.0u l=3.6u b=0 m=1 body=vss spiceprefix=X}
N 780 1190 780 1170 {lab=vcc}
C {lab_pin.sym} 780 1170 0 0 {name=l86 lab=vcc}
N 780 1250 780 1270 {lab=k2}
C {lab_pin.sym} 780 1270 0 0 {name=l87 lab=k2}
T {drops under 10 mv, keeps vce of q5} 740 1280 0 0 0.2 0.2 {}
C {coil.sym} 1040 1220 0 0 {name=L25 l=2.8p}
N 1040 1190 1040 1170 {lab=k2}
C {lab_pin.sym} 1040 1170 0 0 {name=l88 lab=k2}
N 1040 1250 1040 1270 {lab=kc2}
C {lab_pin.sym} 1040 1270 0 0 {name=l89 lab=kc2}
T {base coil to the decap adds 0.5 db} 1000 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1220 0 0 {name=C23 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
N 1300 1190 1300 1170 {lab=kc2}
C {lab_pin.sym} 1300 1170 0 0 {name=l90 lab=kc2}
N 1300 1250 1300 1270 {lab=vss}
C {lab_pin.sym} 1300 1270 0 0 {name=l91 lab=vss}
T {cascode base decoupling} 1260 1280 0 0 0.2 0.2 {}
C {coil.sym} 0 1480 0 0 {name=L23 l=86.0p}
N 0 1450 0 1430 {lab=c2}
C {lab_pin.sym} 0 1430 0 0 {name=l92 lab=c2}
N 0 1510 0 1530 {lab=vcc}
C {lab_pin.sym} 0 1530 0 0 {name=l93 lab=vcc}
T {collector load} -40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1480 0 0 {name=R24 model=rppd w=1.0u l=6.98u b=0 m=1 body=vss spiceprefix=X}
N 260 1450 260 1430 {lab=c2}
C {lab_pin.sym} 260 1430 0 0 {name=l94 lab=c2}
N 260 1510 260 1530 {lab=vcc}
C {lab_pin.sym} 260 1530 0 0 {name=l95 lab=vcc}
T {output shunt keeps mu above 1 at ff_cold} 220 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1480 0 0 {name=C24 model=cap_cmim w=1.88u l=1.88u m=1 spiceprefix=X}
N 520 1450 520 1430 {lab=c2}
C {lab_pin.sym} 520 1430 0 0 {name=l96 lab=c2}
N 520 1510 520 1530 {lab=o2}
C {lab_pin.sym} 520 1530 0 0 {name=l97 lab=o2}
T {output series match} 480 1540 0 0 0.2 0.2 {}
C {coil.sym} 780 1480 0 0 {name=L24 l=75.7p}
N 780 1450 780 1430 {lab=o2}
C {lab_pin.sym} 780 1430 0 0 {name=l98 lab=o2}
N 780 1510 780 1530 {lab=vss}
C {lab_pin.sym} 780 1530 0 0 {name=l99 lab=vss}
T {output shunt match} 740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1480 0 0 {name=C25 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1040 1450 1040 1430 {lab=vcc}
C {lab_pin.sym} 1040 1430 0 0 {name=l100 lab=vcc}
N 1040 1510 1040 1530 {lab=vss}
C {lab_pin.sym} 1040 1530 0 0 {name=l101 lab=vss}
T {local supply decoupling} 1000 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1480 0 0 {name=C26 model=cap_cmim w=3.63u l=3.63u m=1 spiceprefix=X}
N 1300 1450 1300 1430 {lab=o2}
C {lab_pin.sym} 1300 1430 0 0 {name=l102 lab=o2}
N 1300 1510 1300 1530 {lab=out}
C {lab_pin.sym} 1300 1530 0 0 {name=l103 lab=out}
T {dc block, output match} 1260 1540 0 0 0.2 0.2 {}
