v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_rail: vgh = 1.5 x iref x rref, a ratio of rppd resistors} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vgh}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=sense}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vss}

T {reference branch} 0 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master of every mirror in the ip: 25 uA a unit, long l for matching} -60 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1:1 copy of iref for the amplifier tail} 160 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 l=4u w=32u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
T {5 units carry 100 uA} 240 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M3 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=r}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {1:1 copy of iref; its drain sits at vgh / 3 whatever vdd does, so the copy has no supply share} 440 100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RREF w=1u l=27.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=r}
T {7.0 kohm from the sense line: r = vgh - icopy x rref settles at fb, so vgh = 1.5 x icopy x rref; the copy runs about 5% under iref at its 0.33 V drain, so 7.0 kohm gives 1.0 V; on the sense line so the loop probe opens both paths} 420 0 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPT l=4u w=32u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=pref}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=vdd}
T {40 uA tail keeps the pole at ea well above the crossover} 640 -200 0 0 0.2 0.2 {}

T {error amplifier, pmos input for the 0.33 V common mode} 800 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 780 -100 0 0 {name=l24 lab=fb}
C {lab_pin.sym} 820 -70 0 0 {name=l25 lab=da}
C {lab_pin.sym} 820 -100 0 0 {name=l26 lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l28 lab=r}
C {lab_pin.sym} 1020 -70 0 0 {name=l29 lab=ea}
C {lab_pin.sym} 1020 -100 0 0 {name=l30 lab=tail}
T {r moves with 2/3 of vgh against fb, so r takes the side that drives ea} 1040 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l31 lab=da}
C {lab_pin.sym} 780 100 0 0 {name=l32 lab=da}
C {lab_pin.sym} 820 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l35 lab=ea}
C {lab_pin.sym} 980 100 0 0 {name=l36 lab=da}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l38 lab=vss}

T {second stage: pass device mirrors md, so its gate follows vdd} 1200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1180 100 0 0 {name=l40 lab=ea}
C {lab_pin.sym} 1220 130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l42 lab=vss}
T {short l keeps the pole at ea above the crossover} 1240 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MD l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1220 -170 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 1220 -200 0 0 {name=l46 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPASS l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1420 -170 0 0 {name=l49 lab=vgh}
C {lab_pin.sym} 1420 -200 0 0 {name=l50 lab=vdd}
T {5 x md, wide enough to stay in weak inversion and saturated at 80 mV of headroom} 1440 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CL w=58u l=58u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l51 lab=vgh}
C {lab_pin.sym} 1600 30 0 0 {name=l52 lab=vss}
T {80 pF sets the dominant pole at vgh; the reference leg doubles the loop gain against the old vref, so 40 pF left 30 deg at ff_cold} 1620 0 0 0 0.2 0.2 {}

T {sense divider, three equal units for a 1:3 ratio} 1800 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RS1 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 1800 -170 0 0 {name=l54 lab=s1}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RS2 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 1800 -70 0 0 {name=l56 lab=fb}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RS3 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 1800 30 0 0 {name=l58 lab=vss}
T {10 kohm each, 33 uA of minimum load} 1820 -100 0 0 0.2 0.2 {}
