v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=rf}
N -400 0 -360 0 {lab=rf}
C {lab_pin.sym} -360 0 0 0 {name=l1 lab=rf}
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
C {iopin.sym} -400 300 0 0 {name=p6 lab=en}
N -400 300 -360 300 {lab=en}
C {lab_pin.sym} -360 300 0 0 {name=l6 lab=en}
T {test-mode enable} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -110 20 -130 {lab=enb}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=enb}
N -20 -80 -40 -80 {lab=en}
C {lab_pin.sym} -40 -80 0 0 {name=l8 lab=en}
N 20 -50 20 -30 {lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vss}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 0 {name=l10 lab=vss}
T {en high pulls the switch gate low} -40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 -80 0 0 {name=R1 model=rhigh w=0.5u l=67.54u b=0 m=1 body=vss spiceprefix=X}
N 260 -110 260 -130 {lab=vcc}
C {lab_pin.sym} 260 -130 0 0 {name=l11 lab=vcc}
N 260 -50 260 -30 {lab=enb}
C {lab_pin.sym} 260 -30 0 0 {name=l12 lab=enb}
T {200k keeps the inverter at 7 ua} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -80 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -110 540 -130 {lab=vcc}
C {lab_pin.sym} 540 -130 0 0 {name=l13 lab=vcc}
N 500 -80 480 -80 {lab=enb}
C {lab_pin.sym} 480 -80 0 0 {name=l14 lab=enb}
N 540 -50 540 -30 {lab=vsw}
C {lab_pin.sym} 540 -30 0 0 {name=l15 lab=vsw}
N 540 -80 560 -80 {lab=vcc}
C {lab_pin.sym} 560 -80 0 0 {name=l16 lab=vcc}
T {wide so the supply drop stays near 20 mv} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 -80 0 0 {name=R2 model=rhigh w=0.5u l=169.01u b=0 m=1 body=vss spiceprefix=X}
N 780 -110 780 -130 {lab=out}
C {lab_pin.sym} 780 -130 0 0 {name=l17 lab=out}
N 780 -50 780 -30 {lab=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l18 lab=vss}
T {holds out at 0 v when disabled} 740 -20 0 0 0.2 0.2 {}
T {rf tap and detector transistor} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C1 model=cap_cmim w=1.48u l=1.48u m=1 spiceprefix=X}
N 0 150 0 130 {lab=rf}
C {lab_pin.sym} 0 130 0 0 {name=l19 lab=rf}
N 0 210 0 230 {lab=bd}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=bd}
T {3.5 ff tap, slope against load on rfout} -40 240 0 0 0.2 0.2 {}
C {coil.sym} 260 180 0 0 {name=L1 l=190p}
N 260 150 260 130 {lab=bd}
C {lab_pin.sym} 260 130 0 0 {name=l21 lab=bd}
N 260 210 260 230 {lab=bb}
C {lab_pin.sym} 260 230 0 0 {name=l22 lab=bb}
T {resonates the base near 140 ghz for more swing} 220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 180 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 520 150 520 130 {lab=bb}
C {lab_pin.sym} 520 130 0 0 {name=l23 lab=bb}
N 520 210 520 230 {lab=vss}
C {lab_pin.sym} 520 230 0 0 {name=l24 lab=vss}
T {rf ground at the cold end} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 180 0 0 {name=R3 model=rppd w=1.0u l=7.47u b=0 m=1 body=vss spiceprefix=X}
N 780 150 780 130 {lab=vsw}
C {lab_pin.sym} 780 130 0 0 {name=l25 lab=vsw}
N 780 210 780 230 {lab=bb}
C {lab_pin.sym} 780 230 0 0 {name=l26 lab=bb}
T {base feed, small so bb settles in 0.2 ns} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 1060 150 1060 130 {lab=cd}
C {lab_pin.sym} 1060 130 0 0 {name=l27 lab=cd}
N 1020 180 1000 180 {lab=bd}
C {lab_pin.sym} 1000 180 0 0 {name=l28 lab=bd}
N 1060 210 1060 230 {lab=ed}
C {lab_pin.sym} 1060 230 0 0 {name=l29 lab=ed}
N 1060 180 1080 180 {lab=vss}
C {lab_pin.sym} 1080 180 0 0 {name=l30 lab=vss}
T {detector, sees rf} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 180 0 0 {name=C3 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 1300 150 1300 130 {lab=ed}
C {lab_pin.sym} 1300 130 0 0 {name=l31 lab=ed}
N 1300 210 1300 230 {lab=vss}
C {lab_pin.sym} 1300 230 0 0 {name=l32 lab=vss}
T {rf ground at the emitter} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R4 model=rppd w=1.0u l=5.53u b=0 m=1 body=vss spiceprefix=X}
N 0 410 0 390 {lab=ed}
C {lab_pin.sym} 0 390 0 0 {name=l33 lab=ed}
N 0 470 0 490 {lab=tail}
C {lab_pin.sym} 0 490 0 0 {name=l34 lab=tail}
T {emitter resistor, gain rc/re = 4.7, keeps q2 from cutting off at -5 dbm} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=R5 model=rppd w=1.0u l=26.81u b=0 m=1 body=vss spiceprefix=X}
N 260 410 260 390 {lab=vsw}
C {lab_pin.sym} 260 390 0 0 {name=l35 lab=vsw}
N 260 470 260 490 {lab=cd}
C {lab_pin.sym} 260 490 0 0 {name=l36 lab=cd}
T {matches the replica vce} 220 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=C4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 520 410 520 390 {lab=cd}
C {lab_pin.sym} 520 390 0 0 {name=l37 lab=cd}
N 520 470 520 490 {lab=vss}
C {lab_pin.sym} 520 490 0 0 {name=l38 lab=vss}
T {rf ground at the collector} 480 500 0 0 0.2 0.2 {}
T {replica without rf} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R6 model=rppd w=1.0u l=7.47u b=0 m=1 body=vss spiceprefix=X}
N 0 670 0 650 {lab=vsw}
C {lab_pin.sym} 0 650 0 0 {name=l39 lab=vsw}
N 0 730 0 750 {lab=br}
C {lab_pin.sym} 0 750 0 0 {name=l40 lab=br}
T {same feed as the detector} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 700 0 0 {name=C5 model=cap_cmim w=1.48u l=1.48u m=1 spiceprefix=X}
N 260 670 260 650 {lab=br}
C {lab_pin.sym} 260 650 0 0 {name=l41 lab=br}
N 260 730 260 750 {lab=vss}
C {lab_pin.sym} 260 750 0 0 {name=l42 lab=vss}
T {matches the tap load} 220 760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 700 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 540 670 540 650 {lab=out}
C {lab_pin.sym} 540 650 0 0 {name=l43 lab=out}
N 500 700 480 700 {lab=br}
C {lab_pin.sym} 480 700 0 0 {name=l44 lab=br}
N 540 730 540 750 {lab=er}
C {lab_pin.sym} 540 750 0 0 {name=l45 lab=er}
N 540 700 560 700 {lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l46 lab=vss}
T {replica, its collector is out} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 700 0 0 {name=C6 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 780 670 780 650 {lab=er}
C {lab_pin.sym} 780 650 0 0 {name=l47 lab=er}
N 780 730 780 750 {lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 700 0 0 {name=R7 model=rppd w=1.0u l=5.53u b=0 m=1 body=vss spiceprefix=X}
N 1040 670 1040 650 {lab=er}
C {lab_pin.sym} 1040 650 0 0 {name=l49 lab=er}
N 1040 730 1040 750 {lab=tail}
C {lab_pin.sym} 1040 750 0 0 {name=l50 lab=tail}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=R8 model=rppd w=1.0u l=26.81u b=0 m=1 body=vss spiceprefix=X}
N 1300 670 1300 650 {lab=vsw}
C {lab_pin.sym} 1300 650 0 0 {name=l51 lab=vsw}
N 1300 730 1300 750 {lab=out}
C {lab_pin.sym} 1300 750 0 0 {name=l52 lab=out}
T {7k sets out 0.35 v below vsw at tone off} 1260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 0 930 0 910 {lab=out}
C {lab_pin.sym} 0 910 0 0 {name=l53 lab=out}
N 0 990 0 1010 {lab=vss}
C {lab_pin.sym} 0 1010 0 0 {name=l54 lab=vss}
T {small, so out settles in 2 ns with r8} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 960 0 0 {name=M3 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 280 930 280 910 {lab=tail}
C {lab_pin.sym} 280 910 0 0 {name=l55 lab=tail}
N 240 960 220 960 {lab=vbn}
C {lab_pin.sym} 220 960 0 0 {name=l56 lab=vbn}
N 280 990 280 1010 {lab=vss}
C {lab_pin.sym} 280 1010 0 0 {name=l57 lab=vss}
N 280 960 300 960 {lab=vss}
C {lab_pin.sym} 300 960 0 0 {name=l58 lab=vss}
T {tail, one copy of iref from four master units} 220 1020 0 0 0.2 0.2 {}
