v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=n1}
C {iopin.sym} -120 700 0 1 {name=p2 lab=n2}
C {iopin.sym} -120 1400 0 1 {name=p3 lab=n3}
C {iopin.sym} -120 2100 0 1 {name=p4 lab=n4}
C {iopin.sym} -1000 1200 0 1 {name=p5 lab=b0}
C {iopin.sym} -1000 940 0 1 {name=p6 lab=b1}
C {iopin.sym} -1000 680 0 1 {name=p7 lab=b2}
C {iopin.sym} -1000 420 0 1 {name=p8 lab=b3}
C {iopin.sym} -1000 310 0 1 {name=p9 lab=vgh}
C {iopin.sym} -1000 530 0 1 {name=p10 lab=vss}

T {bank a} -140 -80 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C11 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 180 0 0 {name=M11 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -40 340 2 1 {name=RG11 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 140 200 0 0 {name=RB11 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -120 0 0 0 {lab=n1}
N 0 0 0 30 {lab=n1}
N 0 90 0 120 {lab=d11}
N 0 120 0 150 {lab=d11}
N 0 120 140 120 {lab=d11}
N 140 120 140 170 {lab=d11}
C {lab_wire.sym} 100 120 0 0 {name=l1 lab=d11}
N 0 180 0 210 {lab=vss}
N 0 210 0 280 {lab=vss}
N 0 280 140 280 {lab=vss}
N 140 280 140 230 {lab=vss}
C {lab_pin.sym} 140 280 0 1 {name=l2 lab=vss}
N -40 180 -40 310 {lab=g11}
C {lab_wire.sym} -40 290 0 1 {name=l3 lab=g11}
N -40 370 -40 420 {lab=gb3}
T {switch w=20u ng=2, ron near 36 ohm; two fingers keep the drain to one column between two sources} -600 170 0 0 0.2 0.2 {}
T {unit cap 2.2 x 2.2 um (7.3 fF): about 92 deg of range at ss_hot and ff_cold on the extracted core, with the drains carrying 2.5 fF of wiring} -800 40 0 0 0.2 0.2 {}
T {drain rhigh 7 um (21 kohm) holds an off drain at 0 v} 300 190 0 0 0.2 0.2 {}
T {gate rppd 5.6 um (3 kohm) floats the gate at rf and keeps the gate edge near 0.3 ns} 130 340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=C12 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 680 180 0 0 {name=M12 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 340 2 1 {name=RG12 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 200 0 0 {name=RB12 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 0 700 0 {lab=n1}
N 700 0 700 30 {lab=n1}
N 700 90 700 120 {lab=d12}
N 700 120 700 150 {lab=d12}
N 700 120 840 120 {lab=d12}
N 840 120 840 170 {lab=d12}
C {lab_wire.sym} 800 120 0 0 {name=l4 lab=d12}
N 700 180 700 210 {lab=vss}
N 700 210 700 280 {lab=vss}
N 700 280 840 280 {lab=vss}
N 840 280 840 230 {lab=vss}
C {lab_pin.sym} 840 280 0 1 {name=l5 lab=vss}
N 660 180 660 310 {lab=g12}
C {lab_wire.sym} 660 290 0 1 {name=l6 lab=g12}
N 660 370 660 420 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 1400 60 0 0 {name=C13 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1380 180 0 0 {name=M13 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1360 340 2 1 {name=RG13 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1540 200 0 0 {name=RB13 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 0 1400 0 {lab=n1}
N 1400 0 1400 30 {lab=n1}
N 1400 90 1400 120 {lab=d13}
N 1400 120 1400 150 {lab=d13}
N 1400 120 1540 120 {lab=d13}
N 1540 120 1540 170 {lab=d13}
C {lab_wire.sym} 1500 120 0 0 {name=l7 lab=d13}
N 1400 180 1400 210 {lab=vss}
N 1400 210 1400 280 {lab=vss}
N 1400 280 1540 280 {lab=vss}
N 1540 280 1540 230 {lab=vss}
C {lab_pin.sym} 1540 280 0 1 {name=l8 lab=vss}
N 1360 180 1360 310 {lab=g13}
C {lab_wire.sym} 1360 290 0 1 {name=l9 lab=g13}
N 1360 370 1360 460 {lab=gb2}

C {sg13g2_pr/cap_cmim.sym} 2100 60 0 0 {name=C14 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 180 0 0 {name=M14 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 340 2 1 {name=RG14 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2240 200 0 0 {name=RB14 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 0 2100 0 {lab=n1}
N 2100 0 2100 30 {lab=n1}
N 2100 90 2100 120 {lab=d14}
N 2100 120 2100 150 {lab=d14}
N 2100 120 2240 120 {lab=d14}
N 2240 120 2240 170 {lab=d14}
C {lab_wire.sym} 2200 120 0 0 {name=l10 lab=d14}
N 2100 180 2100 210 {lab=vss}
N 2100 210 2100 280 {lab=vss}
N 2100 280 2240 280 {lab=vss}
N 2240 280 2240 230 {lab=vss}
C {lab_pin.sym} 2240 280 0 1 {name=l11 lab=vss}
N 2060 180 2060 310 {lab=g14}
C {lab_wire.sym} 2060 290 0 1 {name=l12 lab=g14}
N 2060 370 2060 500 {lab=gb1}

T {bank b} -140 620 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=C21 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 880 0 0 {name=M21 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -40 1040 2 1 {name=RG21 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 140 900 0 0 {name=RB21 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -120 700 0 700 {lab=n2}
N 0 700 0 730 {lab=n2}
N 0 790 0 820 {lab=d21}
N 0 820 0 850 {lab=d21}
N 0 820 140 820 {lab=d21}
N 140 820 140 870 {lab=d21}
C {lab_wire.sym} 100 820 0 0 {name=l13 lab=d21}
N 0 880 0 910 {lab=vss}
N 0 910 0 980 {lab=vss}
N 0 980 140 980 {lab=vss}
N 140 980 140 930 {lab=vss}
C {lab_pin.sym} 140 980 0 1 {name=l14 lab=vss}
N -40 880 -40 1010 {lab=g21}
C {lab_wire.sym} -40 990 0 1 {name=l15 lab=g21}
N -40 1070 -40 1120 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 700 760 0 0 {name=C22 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 680 880 0 0 {name=M22 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 1040 2 1 {name=RG22 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 900 0 0 {name=RB22 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 700 700 700 {lab=n2}
N 700 700 700 730 {lab=n2}
N 700 790 700 820 {lab=d22}
N 700 820 700 850 {lab=d22}
N 700 820 840 820 {lab=d22}
N 840 820 840 870 {lab=d22}
C {lab_wire.sym} 800 820 0 0 {name=l16 lab=d22}
N 700 880 700 910 {lab=vss}
N 700 910 700 980 {lab=vss}
N 700 980 840 980 {lab=vss}
N 840 980 840 930 {lab=vss}
C {lab_pin.sym} 840 980 0 1 {name=l17 lab=vss}
N 660 880 660 1010 {lab=g22}
C {lab_wire.sym} 660 990 0 1 {name=l18 lab=g22}
N 660 1070 660 1120 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 1400 760 0 0 {name=C23 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1380 880 0 0 {name=M23 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1360 1040 2 1 {name=RG23 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1540 900 0 0 {name=RB23 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 700 1400 700 {lab=n2}
N 1400 700 1400 730 {lab=n2}
N 1400 790 1400 820 {lab=d23}
N 1400 820 1400 850 {lab=d23}
N 1400 820 1540 820 {lab=d23}
N 1540 820 1540 870 {lab=d23}
C {lab_wire.sym} 1500 820 0 0 {name=l19 lab=d23}
N 1400 880 1400 910 {lab=vss}
N 1400 910 1400 980 {lab=vss}
N 1400 980 1540 980 {lab=vss}
N 1540 980 1540 930 {lab=vss}
C {lab_pin.sym} 1540 980 0 1 {name=l20 lab=vss}
N 1360 880 1360 1010 {lab=g23}
C {lab_wire.sym} 1360 990 0 1 {name=l21 lab=g23}
N 1360 1070 1360 1160 {lab=gb2}

C {sg13g2_pr/cap_cmim.sym} 2100 760 0 0 {name=C24 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 880 0 0 {name=M24 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 1040 2 1 {name=RG24 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2240 900 0 0 {name=RB24 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 700 2100 700 {lab=n2}
N 2100 700 2100 730 {lab=n2}
N 2100 790 2100 820 {lab=d24}
N 2100 820 2100 850 {lab=d24}
N 2100 820 2240 820 {lab=d24}
N 2240 820 2240 870 {lab=d24}
C {lab_wire.sym} 2200 820 0 0 {name=l22 lab=d24}
N 2100 880 2100 910 {lab=vss}
N 2100 910 2100 980 {lab=vss}
N 2100 980 2240 980 {lab=vss}
N 2240 980 2240 930 {lab=vss}
C {lab_pin.sym} 2240 980 0 1 {name=l23 lab=vss}
N 2060 880 2060 1010 {lab=g24}
C {lab_wire.sym} 2060 990 0 1 {name=l24 lab=g24}
N 2060 1070 2060 1200 {lab=gb0}

T {bank c} -140 1320 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=C31 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 1580 0 0 {name=M31 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -40 1740 2 1 {name=RG31 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 140 1600 0 0 {name=RB31 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -120 1400 0 1400 {lab=n3}
N 0 1400 0 1430 {lab=n3}
N 0 1490 0 1520 {lab=d31}
N 0 1520 0 1550 {lab=d31}
N 0 1520 140 1520 {lab=d31}
N 140 1520 140 1570 {lab=d31}
C {lab_wire.sym} 100 1520 0 0 {name=l25 lab=d31}
N 0 1580 0 1610 {lab=vss}
N 0 1610 0 1680 {lab=vss}
N 0 1680 140 1680 {lab=vss}
N 140 1680 140 1630 {lab=vss}
C {lab_pin.sym} 140 1680 0 1 {name=l26 lab=vss}
N -40 1580 -40 1710 {lab=g31}
C {lab_wire.sym} -40 1690 0 1 {name=l27 lab=g31}
N -40 1770 -40 1820 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 700 1460 0 0 {name=C32 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 680 1580 0 0 {name=M32 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 1740 2 1 {name=RG32 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 1600 0 0 {name=RB32 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 1400 700 1400 {lab=n3}
N 700 1400 700 1430 {lab=n3}
N 700 1490 700 1520 {lab=d32}
N 700 1520 700 1550 {lab=d32}
N 700 1520 840 1520 {lab=d32}
N 840 1520 840 1570 {lab=d32}
C {lab_wire.sym} 800 1520 0 0 {name=l28 lab=d32}
N 700 1580 700 1610 {lab=vss}
N 700 1610 700 1680 {lab=vss}
N 700 1680 840 1680 {lab=vss}
N 840 1680 840 1630 {lab=vss}
C {lab_pin.sym} 840 1680 0 1 {name=l29 lab=vss}
N 660 1580 660 1710 {lab=g32}
C {lab_wire.sym} 660 1690 0 1 {name=l30 lab=g32}
N 660 1770 660 1820 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 1400 1460 0 0 {name=C33 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1380 1580 0 0 {name=M33 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1360 1740 2 1 {name=RG33 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1540 1600 0 0 {name=RB33 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 1400 1400 1400 {lab=n3}
N 1400 1400 1400 1430 {lab=n3}
N 1400 1490 1400 1520 {lab=d33}
N 1400 1520 1400 1550 {lab=d33}
N 1400 1520 1540 1520 {lab=d33}
N 1540 1520 1540 1570 {lab=d33}
C {lab_wire.sym} 1500 1520 0 0 {name=l31 lab=d33}
N 1400 1580 1400 1610 {lab=vss}
N 1400 1610 1400 1680 {lab=vss}
N 1400 1680 1540 1680 {lab=vss}
N 1540 1680 1540 1630 {lab=vss}
C {lab_pin.sym} 1540 1680 0 1 {name=l32 lab=vss}
N 1360 1580 1360 1710 {lab=g33}
C {lab_wire.sym} 1360 1690 0 1 {name=l33 lab=g33}
N 1360 1770 1360 1860 {lab=gb2}

C {sg13g2_pr/cap_cmim.sym} 2100 1460 0 0 {name=C34 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 1580 0 0 {name=M34 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 1740 2 1 {name=RG34 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2240 1600 0 0 {name=RB34 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 1400 2100 1400 {lab=n3}
N 2100 1400 2100 1430 {lab=n3}
N 2100 1490 2100 1520 {lab=d34}
N 2100 1520 2100 1550 {lab=d34}
N 2100 1520 2240 1520 {lab=d34}
N 2240 1520 2240 1570 {lab=d34}
C {lab_wire.sym} 2200 1520 0 0 {name=l34 lab=d34}
N 2100 1580 2100 1610 {lab=vss}
N 2100 1610 2100 1680 {lab=vss}
N 2100 1680 2240 1680 {lab=vss}
N 2240 1680 2240 1630 {lab=vss}
C {lab_pin.sym} 2240 1680 0 1 {name=l35 lab=vss}
N 2060 1580 2060 1710 {lab=g34}
C {lab_wire.sym} 2060 1690 0 1 {name=l36 lab=g34}
N 2060 1770 2060 1800 {lab=vgh}
C {lab_pin.sym} 2060 1800 0 0 {name=l37 lab=vgh}

T {bank d} -140 2020 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=C41 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 2280 0 0 {name=M41 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -40 2440 2 1 {name=RG41 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 140 2300 0 0 {name=RB41 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -120 2100 0 2100 {lab=n4}
N 0 2100 0 2130 {lab=n4}
N 0 2190 0 2220 {lab=d41}
N 0 2220 0 2250 {lab=d41}
N 0 2220 140 2220 {lab=d41}
N 140 2220 140 2270 {lab=d41}
C {lab_wire.sym} 100 2220 0 0 {name=l38 lab=d41}
N 0 2280 0 2310 {lab=vss}
N 0 2310 0 2380 {lab=vss}
N 0 2380 140 2380 {lab=vss}
N 140 2380 140 2330 {lab=vss}
C {lab_pin.sym} 140 2380 0 1 {name=l39 lab=vss}
N -40 2280 -40 2410 {lab=g41}
C {lab_wire.sym} -40 2390 0 1 {name=l40 lab=g41}
N -40 2470 -40 2520 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 700 2160 0 0 {name=C42 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 680 2280 0 0 {name=M42 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 2440 2 1 {name=RG42 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 2300 0 0 {name=RB42 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 2100 700 2100 {lab=n4}
N 700 2100 700 2130 {lab=n4}
N 700 2190 700 2220 {lab=d42}
N 700 2220 700 2250 {lab=d42}
N 700 2220 840 2220 {lab=d42}
N 840 2220 840 2270 {lab=d42}
C {lab_wire.sym} 800 2220 0 0 {name=l41 lab=d42}
N 700 2280 700 2310 {lab=vss}
N 700 2310 700 2380 {lab=vss}
N 700 2380 840 2380 {lab=vss}
N 840 2380 840 2330 {lab=vss}
C {lab_pin.sym} 840 2380 0 1 {name=l42 lab=vss}
N 660 2280 660 2410 {lab=g42}
C {lab_wire.sym} 660 2390 0 1 {name=l43 lab=g42}
N 660 2470 660 2520 {lab=gb3}

C {sg13g2_pr/cap_cmim.sym} 1400 2160 0 0 {name=C43 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1380 2280 0 0 {name=M43 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1360 2440 2 1 {name=RG43 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1540 2300 0 0 {name=RB43 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 2100 1400 2100 {lab=n4}
N 1400 2100 1400 2130 {lab=n4}
N 1400 2190 1400 2220 {lab=d43}
N 1400 2220 1400 2250 {lab=d43}
N 1400 2220 1540 2220 {lab=d43}
N 1540 2220 1540 2270 {lab=d43}
C {lab_wire.sym} 1500 2220 0 0 {name=l44 lab=d43}
N 1400 2280 1400 2310 {lab=vss}
N 1400 2310 1400 2380 {lab=vss}
N 1400 2380 1540 2380 {lab=vss}
N 1540 2380 1540 2330 {lab=vss}
C {lab_pin.sym} 1540 2380 0 1 {name=l45 lab=vss}
N 1360 2280 1360 2410 {lab=g43}
C {lab_wire.sym} 1360 2390 0 1 {name=l46 lab=g43}
N 1360 2470 1360 2560 {lab=gb2}

C {sg13g2_pr/cap_cmim.sym} 2100 2160 0 0 {name=C44 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 2280 0 0 {name=M44 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 2440 2 1 {name=RG44 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2240 2300 0 0 {name=RB44 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 2100 2100 2100 {lab=n4}
N 2100 2100 2100 2130 {lab=n4}
N 2100 2190 2100 2220 {lab=d44}
N 2100 2220 2100 2250 {lab=d44}
N 2100 2220 2240 2220 {lab=d44}
N 2240 2220 2240 2270 {lab=d44}
C {lab_wire.sym} 2200 2220 0 0 {name=l47 lab=d44}
N 2100 2280 2100 2310 {lab=vss}
N 2100 2310 2100 2380 {lab=vss}
N 2100 2380 2240 2380 {lab=vss}
N 2240 2380 2240 2330 {lab=vss}
C {lab_pin.sym} 2240 2380 0 1 {name=l48 lab=vss}
N 2060 2280 2060 2410 {lab=g44}
C {lab_wire.sym} 2060 2390 0 1 {name=l49 lab=g44}
N 2060 2470 2060 2600 {lab=gb1}

N -320 500 2060 500 {lab=gb1}
N -280 460 1360 460 {lab=gb2}
N -240 420 -40 420 {lab=gb3}
N -40 420 660 420 {lab=gb3}
N -280 1160 1360 1160 {lab=gb2}
N -240 1120 -40 1120 {lab=gb3}
N -40 1120 660 1120 {lab=gb3}
N -280 1860 1360 1860 {lab=gb2}
N -240 1820 -40 1820 {lab=gb3}
N -40 1820 660 1820 {lab=gb3}
N -320 2600 2060 2600 {lab=gb1}
N -280 2560 1360 2560 {lab=gb2}
N -240 2520 -40 2520 {lab=gb3}
N -40 2520 660 2520 {lab=gb3}
N -240 420 -240 1120 {lab=gb3}
N -240 1120 -240 1820 {lab=gb3}
N -240 1820 -240 2520 {lab=gb3}
N -280 460 -280 680 {lab=gb2}
N -280 680 -280 1160 {lab=gb2}
N -280 1160 -280 1860 {lab=gb2}
N -280 1860 -280 2560 {lab=gb2}
N -320 500 -320 940 {lab=gb1}
N -320 940 -320 2600 {lab=gb1}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 1150 0 0 {name=MP01 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1250 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 1150 0 0 {name=MP02 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 1250 0 0 {name=MN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -920 1150 -940 1150 {lab=b0}
N -940 1150 -940 1200 {lab=b0}
N -940 1200 -940 1250 {lab=b0}
N -940 1250 -920 1250 {lab=b0}
N -880 1180 -880 1200 {lab=bn0}
N -880 1200 -880 1220 {lab=bn0}
N -880 1150 -880 1120 {lab=vgh}
N -880 1120 -880 1090 {lab=vgh}
N -880 1250 -880 1280 {lab=vss}
N -880 1280 -880 1310 {lab=vss}
N -760 1150 -780 1150 {lab=bn0}
N -780 1150 -780 1200 {lab=bn0}
N -780 1200 -780 1250 {lab=bn0}
N -780 1250 -760 1250 {lab=bn0}
N -720 1180 -720 1200 {lab=gb0}
N -720 1200 -720 1220 {lab=gb0}
N -720 1150 -720 1120 {lab=vgh}
N -720 1120 -720 1090 {lab=vgh}
N -720 1250 -720 1280 {lab=vss}
N -720 1280 -720 1310 {lab=vss}
N -1000 1090 -880 1090 {lab=vgh}
N -880 1090 -720 1090 {lab=vgh}
N -1000 1310 -880 1310 {lab=vss}
N -880 1310 -720 1310 {lab=vss}
N -1000 1200 -940 1200 {lab=b0}
N -880 1200 -780 1200 {lab=bn0}
C {lab_wire.sym} -800 1200 0 0 {name=l50 lab=bn0}
C {lab_pin.sym} -1000 1090 0 0 {name=l51 lab=vgh}
C {lab_pin.sym} -1000 1310 0 0 {name=l52 lab=vss}
N -720 1200 2060 1200 {lab=gb0}
C {lab_wire.sym} -600 1200 0 0 {name=l53 lab=gb0}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 890 0 0 {name=MP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 990 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 890 0 0 {name=MP12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 990 0 0 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -920 890 -940 890 {lab=b1}
N -940 890 -940 940 {lab=b1}
N -940 940 -940 990 {lab=b1}
N -940 990 -920 990 {lab=b1}
N -880 920 -880 940 {lab=bn1}
N -880 940 -880 960 {lab=bn1}
N -880 890 -880 860 {lab=vgh}
N -880 860 -880 830 {lab=vgh}
N -880 990 -880 1020 {lab=vss}
N -880 1020 -880 1050 {lab=vss}
N -760 890 -780 890 {lab=bn1}
N -780 890 -780 940 {lab=bn1}
N -780 940 -780 990 {lab=bn1}
N -780 990 -760 990 {lab=bn1}
N -720 920 -720 940 {lab=gb1}
N -720 940 -720 960 {lab=gb1}
N -720 890 -720 860 {lab=vgh}
N -720 860 -720 830 {lab=vgh}
N -720 990 -720 1020 {lab=vss}
N -720 1020 -720 1050 {lab=vss}
N -1000 830 -880 830 {lab=vgh}
N -880 830 -720 830 {lab=vgh}
N -1000 1050 -880 1050 {lab=vss}
N -880 1050 -720 1050 {lab=vss}
N -1000 940 -940 940 {lab=b1}
N -880 940 -780 940 {lab=bn1}
C {lab_wire.sym} -800 940 0 0 {name=l54 lab=bn1}
C {lab_pin.sym} -1000 830 0 0 {name=l55 lab=vgh}
C {lab_pin.sym} -1000 1050 0 0 {name=l56 lab=vss}
N -720 940 -320 940 {lab=gb1}
C {lab_wire.sym} -600 940 0 0 {name=l57 lab=gb1}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 630 0 0 {name=MP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 730 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 630 0 0 {name=MP22 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 730 0 0 {name=MN22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -920 630 -940 630 {lab=b2}
N -940 630 -940 680 {lab=b2}
N -940 680 -940 730 {lab=b2}
N -940 730 -920 730 {lab=b2}
N -880 660 -880 680 {lab=bn2}
N -880 680 -880 700 {lab=bn2}
N -880 630 -880 600 {lab=vgh}
N -880 600 -880 570 {lab=vgh}
N -880 730 -880 760 {lab=vss}
N -880 760 -880 790 {lab=vss}
N -760 630 -780 630 {lab=bn2}
N -780 630 -780 680 {lab=bn2}
N -780 680 -780 730 {lab=bn2}
N -780 730 -760 730 {lab=bn2}
N -720 660 -720 680 {lab=gb2}
N -720 680 -720 700 {lab=gb2}
N -720 630 -720 600 {lab=vgh}
N -720 600 -720 570 {lab=vgh}
N -720 730 -720 760 {lab=vss}
N -720 760 -720 790 {lab=vss}
N -1000 570 -880 570 {lab=vgh}
N -880 570 -720 570 {lab=vgh}
N -1000 790 -880 790 {lab=vss}
N -880 790 -720 790 {lab=vss}
N -1000 680 -940 680 {lab=b2}
N -880 680 -780 680 {lab=bn2}
C {lab_wire.sym} -800 680 0 0 {name=l58 lab=bn2}
C {lab_pin.sym} -1000 570 0 0 {name=l59 lab=vgh}
C {lab_pin.sym} -1000 790 0 0 {name=l60 lab=vss}
N -720 680 -280 680 {lab=gb2}
C {lab_wire.sym} -600 680 0 0 {name=l61 lab=gb2}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 370 0 0 {name=MP31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 470 0 0 {name=MN31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 370 0 0 {name=MP32 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 470 0 0 {name=MN32 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -920 370 -940 370 {lab=b3}
N -940 370 -940 420 {lab=b3}
N -940 420 -940 470 {lab=b3}
N -940 470 -920 470 {lab=b3}
N -880 400 -880 420 {lab=bn3}
N -880 420 -880 440 {lab=bn3}
N -880 370 -880 340 {lab=vgh}
N -880 340 -880 310 {lab=vgh}
N -880 470 -880 500 {lab=vss}
N -880 500 -880 530 {lab=vss}
N -760 370 -780 370 {lab=bn3}
N -780 370 -780 420 {lab=bn3}
N -780 420 -780 470 {lab=bn3}
N -780 470 -760 470 {lab=bn3}
N -720 400 -720 420 {lab=gb3}
N -720 420 -720 440 {lab=gb3}
N -720 370 -720 340 {lab=vgh}
N -720 340 -720 310 {lab=vgh}
N -720 470 -720 500 {lab=vss}
N -720 500 -720 530 {lab=vss}
N -1000 310 -880 310 {lab=vgh}
N -880 310 -720 310 {lab=vgh}
N -1000 530 -880 530 {lab=vss}
N -880 530 -720 530 {lab=vss}
N -1000 420 -940 420 {lab=b3}
N -880 420 -780 420 {lab=bn3}
C {lab_wire.sym} -800 420 0 0 {name=l62 lab=bn3}
T {second inverter scaled with the units it drives (0.5/1 um per unit)} -940 250 0 0 0.2 0.2 {}
N -720 420 -240 420 {lab=gb3}
C {lab_wire.sym} -600 420 0 0 {name=l63 lab=gb3}
