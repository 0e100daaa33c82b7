v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=n1}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=n2}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=n3}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=n4}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=b0}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=b1}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=b2}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=b3}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vgh}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 -100 0 0 {name=C11 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 220 -130 220 -160 {lab=n1}
C {lab_pin.sym} 220 -160 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 220 -70 0 1 {name=l2 lab=d11}
N 220 -70 220 -30 {lab=d11}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 0 0 0 {name=M11 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 220 30 220 60 {lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l3 lab=vss}
N 220 0 250 0 {lab=vss}
C {lab_pin.sym} 250 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 140 -30 0 0 {name=RG11 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 0 180 0 {lab=g11}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=g11}
N 140 -60 140 -90 {lab=gb3}
C {lab_pin.sym} 140 -90 0 0 {name=l6 lab=gb3}
C {sg13g2_pr/rhigh.sym} 320 -20 0 0 {name=RB11 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 320 -50 320 -80 {lab=d11}
C {lab_pin.sym} 320 -80 0 0 {name=l7 lab=d11}
N 320 10 320 40 {lab=vss}
C {lab_pin.sym} 320 40 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 -100 0 0 {name=C12 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 580 -130 580 -160 {lab=n1}
C {lab_pin.sym} 580 -160 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 580 -70 0 1 {name=l10 lab=d12}
N 580 -70 580 -30 {lab=d12}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 0 0 0 {name=M12 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 580 30 580 60 {lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l11 lab=vss}
N 580 0 610 0 {lab=vss}
C {lab_pin.sym} 610 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -30 0 0 {name=RG12 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 0 540 0 {lab=g12}
C {lab_pin.sym} 500 0 0 0 {name=l13 lab=g12}
N 500 -60 500 -90 {lab=gb3}
C {lab_pin.sym} 500 -90 0 0 {name=l14 lab=gb3}
C {sg13g2_pr/rhigh.sym} 680 -20 0 0 {name=RB12 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 680 -50 680 -80 {lab=d12}
C {lab_pin.sym} 680 -80 0 0 {name=l15 lab=d12}
N 680 10 680 40 {lab=vss}
C {lab_pin.sym} 680 40 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 -100 0 0 {name=C13 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 940 -130 940 -160 {lab=n1}
C {lab_pin.sym} 940 -160 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 940 -70 0 1 {name=l18 lab=d13}
N 940 -70 940 -30 {lab=d13}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 0 0 0 {name=M13 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 940 30 940 60 {lab=vss}
C {lab_pin.sym} 940 60 0 0 {name=l19 lab=vss}
N 940 0 970 0 {lab=vss}
C {lab_pin.sym} 970 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 860 -30 0 0 {name=RG13 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 860 0 900 0 {lab=g13}
C {lab_pin.sym} 860 0 0 0 {name=l21 lab=g13}
N 860 -60 860 -90 {lab=gb2}
C {lab_pin.sym} 860 -90 0 0 {name=l22 lab=gb2}
C {sg13g2_pr/rhigh.sym} 1040 -20 0 0 {name=RB13 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1040 -50 1040 -80 {lab=d13}
C {lab_pin.sym} 1040 -80 0 0 {name=l23 lab=d13}
N 1040 10 1040 40 {lab=vss}
C {lab_pin.sym} 1040 40 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C14 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1300 -130 1300 -160 {lab=n1}
C {lab_pin.sym} 1300 -160 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1300 -70 0 1 {name=l26 lab=d14}
N 1300 -70 1300 -30 {lab=d14}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 0 0 0 {name=M14 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 30 1300 60 {lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=l27 lab=vss}
N 1300 0 1330 0 {lab=vss}
C {lab_pin.sym} 1330 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 -30 0 0 {name=RG14 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 0 1260 0 {lab=g14}
C {lab_pin.sym} 1220 0 0 0 {name=l29 lab=g14}
N 1220 -60 1220 -90 {lab=gb1}
C {lab_pin.sym} 1220 -90 0 0 {name=l30 lab=gb1}
C {sg13g2_pr/rhigh.sym} 1400 -20 0 0 {name=RB14 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 -50 1400 -80 {lab=d14}
C {lab_pin.sym} 1400 -80 0 0 {name=l31 lab=d14}
N 1400 10 1400 40 {lab=vss}
C {lab_pin.sym} 1400 40 0 0 {name=l32 lab=vss}
T {bank a} 60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 320 0 0 {name=C21 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 220 290 220 260 {lab=n2}
C {lab_pin.sym} 220 260 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 220 350 0 1 {name=l34 lab=d21}
N 220 350 220 390 {lab=d21}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 420 0 0 {name=M21 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 220 450 220 480 {lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l35 lab=vss}
N 220 420 250 420 {lab=vss}
C {lab_pin.sym} 250 420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 140 390 0 0 {name=RG21 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 420 180 420 {lab=g21}
C {lab_pin.sym} 140 420 0 0 {name=l37 lab=g21}
N 140 360 140 330 {lab=gb3}
C {lab_pin.sym} 140 330 0 0 {name=l38 lab=gb3}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RB21 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 320 370 320 340 {lab=d21}
C {lab_pin.sym} 320 340 0 0 {name=l39 lab=d21}
N 320 430 320 460 {lab=vss}
C {lab_pin.sym} 320 460 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 320 0 0 {name=C22 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 580 290 580 260 {lab=n2}
C {lab_pin.sym} 580 260 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 580 350 0 1 {name=l42 lab=d22}
N 580 350 580 390 {lab=d22}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 420 0 0 {name=M22 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 580 450 580 480 {lab=vss}
C {lab_pin.sym} 580 480 0 0 {name=l43 lab=vss}
N 580 420 610 420 {lab=vss}
C {lab_pin.sym} 610 420 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 390 0 0 {name=RG22 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 420 540 420 {lab=g22}
C {lab_pin.sym} 500 420 0 0 {name=l45 lab=g22}
N 500 360 500 330 {lab=gb3}
C {lab_pin.sym} 500 330 0 0 {name=l46 lab=gb3}
C {sg13g2_pr/rhigh.sym} 680 400 0 0 {name=RB22 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 680 370 680 340 {lab=d22}
C {lab_pin.sym} 680 340 0 0 {name=l47 lab=d22}
N 680 430 680 460 {lab=vss}
C {lab_pin.sym} 680 460 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 320 0 0 {name=C23 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 940 290 940 260 {lab=n2}
C {lab_pin.sym} 940 260 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 940 350 0 1 {name=l50 lab=d23}
N 940 350 940 390 {lab=d23}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 420 0 0 {name=M23 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 940 450 940 480 {lab=vss}
C {lab_pin.sym} 940 480 0 0 {name=l51 lab=vss}
N 940 420 970 420 {lab=vss}
C {lab_pin.sym} 970 420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 860 390 0 0 {name=RG23 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 860 420 900 420 {lab=g23}
C {lab_pin.sym} 860 420 0 0 {name=l53 lab=g23}
N 860 360 860 330 {lab=gb2}
C {lab_pin.sym} 860 330 0 0 {name=l54 lab=gb2}
C {sg13g2_pr/rhigh.sym} 1040 400 0 0 {name=RB23 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1040 370 1040 340 {lab=d23}
C {lab_pin.sym} 1040 340 0 0 {name=l55 lab=d23}
N 1040 430 1040 460 {lab=vss}
C {lab_pin.sym} 1040 460 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 320 0 0 {name=C24 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1300 290 1300 260 {lab=n2}
C {lab_pin.sym} 1300 260 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1300 350 0 1 {name=l58 lab=d24}
N 1300 350 1300 390 {lab=d24}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 420 0 0 {name=M24 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 450 1300 480 {lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l59 lab=vss}
N 1300 420 1330 420 {lab=vss}
C {lab_pin.sym} 1330 420 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 390 0 0 {name=RG24 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 420 1260 420 {lab=g24}
C {lab_pin.sym} 1220 420 0 0 {name=l61 lab=g24}
N 1220 360 1220 330 {lab=gb0}
C {lab_pin.sym} 1220 330 0 0 {name=l62 lab=gb0}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=RB24 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 370 1400 340 {lab=d24}
C {lab_pin.sym} 1400 340 0 0 {name=l63 lab=d24}
N 1400 430 1400 460 {lab=vss}
C {lab_pin.sym} 1400 460 0 0 {name=l64 lab=vss}
T {bank b} 60 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 740 0 0 {name=C31 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 220 710 220 680 {lab=n3}
C {lab_pin.sym} 220 680 0 0 {name=l65 lab=n3}
C {lab_pin.sym} 220 770 0 1 {name=l66 lab=d31}
N 220 770 220 810 {lab=d31}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 840 0 0 {name=M31 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 220 870 220 900 {lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l67 lab=vss}
N 220 840 250 840 {lab=vss}
C {lab_pin.sym} 250 840 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 140 810 0 0 {name=RG31 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 840 180 840 {lab=g31}
C {lab_pin.sym} 140 840 0 0 {name=l69 lab=g31}
N 140 780 140 750 {lab=gb3}
C {lab_pin.sym} 140 750 0 0 {name=l70 lab=gb3}
C {sg13g2_pr/rhigh.sym} 320 820 0 0 {name=RB31 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 320 790 320 760 {lab=d31}
C {lab_pin.sym} 320 760 0 0 {name=l71 lab=d31}
N 320 850 320 880 {lab=vss}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 740 0 0 {name=C32 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 580 710 580 680 {lab=n3}
C {lab_pin.sym} 580 680 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 580 770 0 1 {name=l74 lab=d32}
N 580 770 580 810 {lab=d32}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 840 0 0 {name=M32 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 580 870 580 900 {lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l75 lab=vss}
N 580 840 610 840 {lab=vss}
C {lab_pin.sym} 610 840 0 1 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 500 810 0 0 {name=RG32 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 840 540 840 {lab=g32}
C {lab_pin.sym} 500 840 0 0 {name=l77 lab=g32}
N 500 780 500 750 {lab=gb3}
C {lab_pin.sym} 500 750 0 0 {name=l78 lab=gb3}
C {sg13g2_pr/rhigh.sym} 680 820 0 0 {name=RB32 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 680 790 680 760 {lab=d32}
C {lab_pin.sym} 680 760 0 0 {name=l79 lab=d32}
N 680 850 680 880 {lab=vss}
C {lab_pin.sym} 680 880 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 740 0 0 {name=C33 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 940 710 940 680 {lab=n3}
C {lab_pin.sym} 940 680 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 940 770 0 1 {name=l82 lab=d33}
N 940 770 940 810 {lab=d33}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 840 0 0 {name=M33 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 940 870 940 900 {lab=vss}
C {lab_pin.sym} 940 900 0 0 {name=l83 lab=vss}
N 940 840 970 840 {lab=vss}
C {lab_pin.sym} 970 840 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 860 810 0 0 {name=RG33 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 860 840 900 840 {lab=g33}
C {lab_pin.sym} 860 840 0 0 {name=l85 lab=g33}
N 860 780 860 750 {lab=gb2}
C {lab_pin.sym} 860 750 0 0 {name=l86 lab=gb2}
C {sg13g2_pr/rhigh.sym} 1040 820 0 0 {name=RB33 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1040 790 1040 760 {lab=d33}
C {lab_pin.sym} 1040 760 0 0 {name=l87 lab=d33}
N 1040 850 1040 880 {lab=vss}
C {lab_pin.sym} 1040 880 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 740 0 0 {name=C34 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1300 710 1300 680 {lab=n3}
C {lab_pin.sym} 1300 680 0 0 {name=l89 lab=n3}
C {lab_pin.sym} 1300 770 0 1 {name=l90 lab=d34}
N 1300 770 1300 810 {lab=d34}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 840 0 0 {name=M34 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 870 1300 900 {lab=vss}
C {lab_pin.sym} 1300 900 0 0 {name=l91 lab=vss}
N 1300 840 1330 840 {lab=vss}
C {lab_pin.sym} 1330 840 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 810 0 0 {name=RG34 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 840 1260 840 {lab=g34}
C {lab_pin.sym} 1220 840 0 0 {name=l93 lab=g34}
N 1220 780 1220 750 {lab=vgh}
C {lab_pin.sym} 1220 750 0 0 {name=l94 lab=vgh}
C {sg13g2_pr/rhigh.sym} 1400 820 0 0 {name=RB34 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 790 1400 760 {lab=d34}
C {lab_pin.sym} 1400 760 0 0 {name=l95 lab=d34}
N 1400 850 1400 880 {lab=vss}
C {lab_pin.sym} 1400 880 0 0 {name=l96 lab=vss}
T {bank c} 60 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 220 1160 0 0 {name=C41 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 220 1130 220 1100 {lab=n4}
C {lab_pin.sym} 220 1100 0 0 {name=l97 lab=n4}
C {lab_pin.sym} 220 1190 0 1 {name=l98 lab=d41}
N 220 1190 220 1230 {lab=d41}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1260 0 0 {name=M41 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 220 1290 220 1320 {lab=vss}
C {lab_pin.sym} 220 1320 0 0 {name=l99 lab=vss}
N 220 1260 250 1260 {lab=vss}
C {lab_pin.sym} 250 1260 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 140 1230 0 0 {name=RG41 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 1260 180 1260 {lab=g41}
C {lab_pin.sym} 140 1260 0 0 {name=l101 lab=g41}
N 140 1200 140 1170 {lab=gb3}
C {lab_pin.sym} 140 1170 0 0 {name=l102 lab=gb3}
C {sg13g2_pr/rhigh.sym} 320 1240 0 0 {name=RB41 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 320 1210 320 1180 {lab=d41}
C {lab_pin.sym} 320 1180 0 0 {name=l103 lab=d41}
N 320 1270 320 1300 {lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 1160 0 0 {name=C42 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 580 1130 580 1100 {lab=n4}
C {lab_pin.sym} 580 1100 0 0 {name=l105 lab=n4}
C {lab_pin.sym} 580 1190 0 1 {name=l106 lab=d42}
N 580 1190 580 1230 {lab=d42}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 1260 0 0 {name=M42 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1290 580 1320 {lab=vss}
C {lab_pin.sym} 580 1320 0 0 {name=l107 lab=vss}
N 580 1260 610 1260 {lab=vss}
C {lab_pin.sym} 610 1260 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1230 0 0 {name=RG42 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 1260 540 1260 {lab=g42}
C {lab_pin.sym} 500 1260 0 0 {name=l109 lab=g42}
N 500 1200 500 1170 {lab=gb3}
C {lab_pin.sym} 500 1170 0 0 {name=l110 lab=gb3}
C {sg13g2_pr/rhigh.sym} 680 1240 0 0 {name=RB42 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 680 1210 680 1180 {lab=d42}
C {lab_pin.sym} 680 1180 0 0 {name=l111 lab=d42}
N 680 1270 680 1300 {lab=vss}
C {lab_pin.sym} 680 1300 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 1160 0 0 {name=C43 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 940 1130 940 1100 {lab=n4}
C {lab_pin.sym} 940 1100 0 0 {name=l113 lab=n4}
C {lab_pin.sym} 940 1190 0 1 {name=l114 lab=d43}
N 940 1190 940 1230 {lab=d43}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 1260 0 0 {name=M43 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 940 1290 940 1320 {lab=vss}
C {lab_pin.sym} 940 1320 0 0 {name=l115 lab=vss}
N 940 1260 970 1260 {lab=vss}
C {lab_pin.sym} 970 1260 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 860 1230 0 0 {name=RG43 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 860 1260 900 1260 {lab=g43}
C {lab_pin.sym} 860 1260 0 0 {name=l117 lab=g43}
N 860 1200 860 1170 {lab=gb2}
C {lab_pin.sym} 860 1170 0 0 {name=l118 lab=gb2}
C {sg13g2_pr/rhigh.sym} 1040 1240 0 0 {name=RB43 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1040 1210 1040 1180 {lab=d43}
C {lab_pin.sym} 1040 1180 0 0 {name=l119 lab=d43}
N 1040 1270 1040 1300 {lab=vss}
C {lab_pin.sym} 1040 1300 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1160 0 0 {name=C44 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1300 1130 1300 1100 {lab=n4}
C {lab_pin.sym} 1300 1100 0 0 {name=l121 lab=n4}
C {lab_pin.sym} 1300 1190 0 1 {name=l122 lab=d44}
N 1300 1190 1300 1230 {lab=d44}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 1260 0 0 {name=M44 l=0.13u w=20u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 1290 1300 1320 {lab=vss}
C {lab_pin.sym} 1300 1320 0 0 {name=l123 lab=vss}
N 1300 1260 1330 1260 {lab=vss}
C {lab_pin.sym} 1330 1260 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 1230 0 0 {name=RG44 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 1260 1260 1260 {lab=g44}
C {lab_pin.sym} 1220 1260 0 0 {name=l125 lab=g44}
N 1220 1200 1220 1170 {lab=gb1}
C {lab_pin.sym} 1220 1170 0 0 {name=l126 lab=gb1}
C {sg13g2_pr/rhigh.sym} 1400 1240 0 0 {name=RB44 w=0.5e-6 l=7.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1400 1210 1400 1180 {lab=d44}
C {lab_pin.sym} 1400 1180 0 0 {name=l127 lab=d44}
N 1400 1270 1400 1300 {lab=vss}
C {lab_pin.sym} 1400 1300 0 0 {name=l128 lab=vss}
T {bank d} 60 1060 0 0 0.3 0.3 {}
T {unit cap 2.2 x 2.2 um (7.3 fF): about 92 deg of range at ss_hot and ff_cold on the extracted core, with the drains carrying 2.5 fF of wiring} 240 -230 0 0 0.2 0.2 {}
T {switch w=20u ng=2, ron near 36 ohm; two fingers keep the drain to one column between two sources} 240 -250 0 0 0.2 0.2 {}
T {gate rppd 5.6 um (3 kohm) floats the gate at rf and keeps the gate edge near 0.3 ns} 240 -270 0 0 0.2 0.2 {}
T {drain rhigh 7 um (21 kohm) holds an off drain at 0 v} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 0 0 0 {name=MP01 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 100 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 -30 -430 -60 {lab=vgh}
C {lab_pin.sym} -430 -60 0 0 {name=l129 lab=vgh}
N -430 0 -400 0 {lab=vgh}
C {lab_pin.sym} -400 0 0 1 {name=l130 lab=vgh}
N -430 30 -430 70 {lab=bn0}
C {lab_pin.sym} -430 30 0 1 {name=l131 lab=bn0}
N -470 0 -470 100 {lab=b0}
C {lab_pin.sym} -470 0 0 0 {name=l132 lab=b0}
N -430 130 -430 160 {lab=vss}
C {lab_pin.sym} -430 160 0 0 {name=l133 lab=vss}
N -430 100 -400 100 {lab=vss}
C {lab_pin.sym} -400 100 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 0 0 0 {name=MP02 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 100 0 0 {name=MN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -250 -30 -250 -60 {lab=vgh}
C {lab_pin.sym} -250 -60 0 0 {name=l135 lab=vgh}
N -250 0 -220 0 {lab=vgh}
C {lab_pin.sym} -220 0 0 1 {name=l136 lab=vgh}
N -250 30 -250 70 {lab=gb0}
C {lab_pin.sym} -250 30 0 1 {name=l137 lab=gb0}
N -290 0 -290 100 {lab=bn0}
C {lab_pin.sym} -290 0 0 0 {name=l138 lab=bn0}
N -250 130 -250 160 {lab=vss}
C {lab_pin.sym} -250 160 0 0 {name=l139 lab=vss}
N -250 100 -220 100 {lab=vss}
C {lab_pin.sym} -220 100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 400 0 0 {name=MP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 500 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 370 -430 340 {lab=vgh}
C {lab_pin.sym} -430 340 0 0 {name=l141 lab=vgh}
N -430 400 -400 400 {lab=vgh}
C {lab_pin.sym} -400 400 0 1 {name=l142 lab=vgh}
N -430 430 -430 470 {lab=bn1}
C {lab_pin.sym} -430 430 0 1 {name=l143 lab=bn1}
N -470 400 -470 500 {lab=b1}
C {lab_pin.sym} -470 400 0 0 {name=l144 lab=b1}
N -430 530 -430 560 {lab=vss}
C {lab_pin.sym} -430 560 0 0 {name=l145 lab=vss}
N -430 500 -400 500 {lab=vss}
C {lab_pin.sym} -400 500 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 400 0 0 {name=MP12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 500 0 0 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -250 370 -250 340 {lab=vgh}
C {lab_pin.sym} -250 340 0 0 {name=l147 lab=vgh}
N -250 400 -220 400 {lab=vgh}
C {lab_pin.sym} -220 400 0 1 {name=l148 lab=vgh}
N -250 430 -250 470 {lab=gb1}
C {lab_pin.sym} -250 430 0 1 {name=l149 lab=gb1}
N -290 400 -290 500 {lab=bn1}
C {lab_pin.sym} -290 400 0 0 {name=l150 lab=bn1}
N -250 530 -250 560 {lab=vss}
C {lab_pin.sym} -250 560 0 0 {name=l151 lab=vss}
N -250 500 -220 500 {lab=vss}
C {lab_pin.sym} -220 500 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 800 0 0 {name=MP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 900 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 770 -430 740 {lab=vgh}
C {lab_pin.sym} -430 740 0 0 {name=l153 lab=vgh}
N -430 800 -400 800 {lab=vgh}
C {lab_pin.sym} -400 800 0 1 {name=l154 lab=vgh}
N -430 830 -430 870 {lab=bn2}
C {lab_pin.sym} -430 830 0 1 {name=l155 lab=bn2}
N -470 800 -470 900 {lab=b2}
C {lab_pin.sym} -470 800 0 0 {name=l156 lab=b2}
N -430 930 -430 960 {lab=vss}
C {lab_pin.sym} -430 960 0 0 {name=l157 lab=vss}
N -430 900 -400 900 {lab=vss}
C {lab_pin.sym} -400 900 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 800 0 0 {name=MP22 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 900 0 0 {name=MN22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -250 770 -250 740 {lab=vgh}
C {lab_pin.sym} -250 740 0 0 {name=l159 lab=vgh}
N -250 800 -220 800 {lab=vgh}
C {lab_pin.sym} -220 800 0 1 {name=l160 lab=vgh}
N -250 830 -250 870 {lab=gb2}
C {lab_pin.sym} -250 830 0 1 {name=l161 lab=gb2}
N -290 800 -290 900 {lab=bn2}
C {lab_pin.sym} -290 800 0 0 {name=l162 lab=bn2}
N -250 930 -250 960 {lab=vss}
C {lab_pin.sym} -250 960 0 0 {name=l163 lab=vss}
N -250 900 -220 900 {lab=vss}
C {lab_pin.sym} -220 900 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 1200 0 0 {name=MP31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 1300 0 0 {name=MN31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 1170 -430 1140 {lab=vgh}
C {lab_pin.sym} -430 1140 0 0 {name=l165 lab=vgh}
N -430 1200 -400 1200 {lab=vgh}
C {lab_pin.sym} -400 1200 0 1 {name=l166 lab=vgh}
N -430 1230 -430 1270 {lab=bn3}
C {lab_pin.sym} -430 1230 0 1 {name=l167 lab=bn3}
N -470 1200 -470 1300 {lab=b3}
C {lab_pin.sym} -470 1200 0 0 {name=l168 lab=b3}
N -430 1330 -430 1360 {lab=vss}
C {lab_pin.sym} -430 1360 0 0 {name=l169 lab=vss}
N -430 1300 -400 1300 {lab=vss}
C {lab_pin.sym} -400 1300 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 1200 0 0 {name=MP32 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 1300 0 0 {name=MN32 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -250 1170 -250 1140 {lab=vgh}
C {lab_pin.sym} -250 1140 0 0 {name=l171 lab=vgh}
N -250 1200 -220 1200 {lab=vgh}
C {lab_pin.sym} -220 1200 0 1 {name=l172 lab=vgh}
N -250 1230 -250 1270 {lab=gb3}
C {lab_pin.sym} -250 1230 0 1 {name=l173 lab=gb3}
N -290 1200 -290 1300 {lab=bn3}
C {lab_pin.sym} -290 1200 0 0 {name=l174 lab=bn3}
N -250 1330 -250 1360 {lab=vss}
C {lab_pin.sym} -250 1360 0 0 {name=l175 lab=vss}
N -250 1300 -220 1300 {lab=vss}
C {lab_pin.sym} -220 1300 0 1 {name=l176 lab=vss}
T {second inverter scaled with the units it drives (0.5/1 um per unit)} -480 -120 0 0 0.2 0.2 {}
