v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_rail: vgh = 1.5 x iref x rref, a ratio of rppd resistors} -440 -700 0 0 0.3 0.3 {}
C {iopin.sym} -440 -320 0 1 {name=p1 lab=iref}
C {iopin.sym} 2760 -340 0 0 {name=p2 lab=vgh}
C {iopin.sym} -440 -100 0 1 {name=p3 lab=sense}
C {iopin.sym} -440 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -440 440 0 1 {name=p5 lab=vss}
N -440 -500 180 -500 {lab=vdd}
N 180 -500 440 -500 {lab=vdd}
N 440 -500 2220 -500 {lab=vdd}
N 2220 -500 2520 -500 {lab=vdd}
N -440 440 -300 440 {lab=vss}
N -300 440 320 440 {lab=vss}
N 320 440 560 440 {lab=vss}
N 560 440 2220 440 {lab=vss}
N 2220 440 2640 440 {lab=vss}

T {reference branch} -100 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 1 {name=M0 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N -440 -320 -20 -320 {lab=iref}
N -20 -290 -20 -320 {lab=iref}
N 20 -260 60 -260 {lab=iref}
N 60 -260 140 -260 {lab=iref}
N 60 -260 60 -320 {lab=iref}
N 60 -320 -20 -320 {lab=iref}
N -20 -260 -20 -230 {lab=vss}
N -20 -230 -20 -200 {lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vss}
T {master of every mirror in the ip: 25 uA a unit, long l for matching} -400 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 160 -260 0 0 {name=M1 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 180 -260 180 -230 {lab=vss}
N 180 -230 180 -200 {lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vss}
T {1:1 copy of iref for the amplifier tail} 200 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 1 {name=MP1 l=4u w=32u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
N 180 -420 180 -450 {lab=vdd}
N 180 -450 180 -500 {lab=vdd}
N 180 -390 180 -340 {lab=pref}
N 180 -340 180 -290 {lab=pref}
N 220 -420 260 -420 {lab=pref}
N 260 -420 400 -420 {lab=pref}
N 260 -420 260 -340 {lab=pref}
N 260 -340 180 -340 {lab=pref}
C {lab_wire.sym} 340 -420 0 0 {name=l3 lab=pref}
T {5 units carry 100 uA} -40 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 780 160 0 1 {name=M3 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 760 160 760 190 {lab=vss}
N 760 190 760 210 {lab=vss}
C {lab_pin.sym} 760 210 0 0 {name=l4 lab=vss}
N 800 160 820 160 {lab=iref}
C {lab_pin.sym} 820 160 0 1 {name=l5 lab=iref}
N 760 70 760 100 {lab=r}
N 760 100 760 130 {lab=r}
T {1:1 copy of iref; its drain sits at vgh / 3 whatever vdd does, so the copy has no supply share} 870 150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 760 40 0 0 {name=RREF w=1u l=27.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 10 760 -10 {lab=sense}
C {lab_pin.sym} 760 -10 0 0 {name=l6 lab=sense}
T {7.0 kohm from the sense line: r = vgh - icopy x rref settles at fb, so vgh = 1.5 x icopy x rref; the copy runs about 5% under iref at its 0.33 V drain, so 7.0 kohm gives 1.0 V; on the sense line so the loop probe opens both paths} 880 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -420 0 0 {name=MPT l=4u w=32u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
N 440 -420 440 -450 {lab=vdd}
N 440 -450 440 -500 {lab=vdd}
N 440 -390 440 20 {lab=tail}
T {40 uA tail keeps the pole at ea well above the crossover} 500 -430 0 0 0.2 0.2 {}

T {error amplifier, pmos input for the 0.33 V common mode} 280 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 100 280 100 {lab=fb}
C {lab_wire.sym} -200 100 0 0 {name=l7 lab=fb}
N 320 100 320 70 {lab=tail}
N 320 70 320 20 {lab=tail}
N 320 20 440 20 {lab=tail}
N 440 20 560 20 {lab=tail}
N 560 20 560 70 {lab=tail}
C {lab_wire.sym} 380 20 0 0 {name=l8 lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 580 100 0 1 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 100 560 70 {lab=tail}
N 600 100 760 100 {lab=r}
C {lab_wire.sym} 680 100 0 0 {name=l9 lab=r}
T {r moves with 2/3 of vgh against fb, so r takes the side that drives ea} 460 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 340 320 0 1 {name=MNA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 130 320 220 {lab=da}
N 320 220 320 290 {lab=da}
N 360 320 400 320 {lab=da}
N 400 320 520 320 {lab=da}
N 400 320 400 220 {lab=da}
N 400 220 320 220 {lab=da}
C {lab_wire.sym} 460 320 0 0 {name=l10 lab=da}
N 320 320 320 350 {lab=vss}
N 320 350 320 440 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 540 320 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 130 560 260 {lab=ea}
N 560 260 560 290 {lab=ea}
N 560 320 560 350 {lab=vss}
N 560 350 560 440 {lab=vss}

T {second stage: pass device mirrors md, so its gate follows vdd} 2180 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=M2 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 560 260 2180 260 {lab=ea}
C {lab_wire.sym} 1400 260 0 0 {name=l11 lab=ea}
N 2220 260 2220 290 {lab=vss}
N 2220 290 2220 440 {lab=vss}
T {short l keeps the pole at ea above the crossover} 2300 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -420 0 1 {name=MD l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -420 2220 -450 {lab=vdd}
N 2220 -450 2220 -500 {lab=vdd}
N 2220 -390 2220 -340 {lab=pg}
N 2220 -340 2220 230 {lab=pg}
N 2260 -420 2300 -420 {lab=pg}
N 2300 -420 2480 -420 {lab=pg}
N 2300 -420 2300 -340 {lab=pg}
N 2300 -340 2220 -340 {lab=pg}
C {lab_wire.sym} 2400 -420 0 0 {name=l12 lab=pg}

C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -420 0 0 {name=MPASS l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -420 2520 -450 {lab=vdd}
N 2520 -450 2520 -500 {lab=vdd}
N 2520 -390 2520 -340 {lab=vgh}
N 2520 -340 2640 -340 {lab=vgh}
N 2640 -340 2760 -340 {lab=vgh}
T {5 x md, wide enough to stay in weak inversion and saturated at 80 mV of headroom} 2600 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2640 -200 0 0 {name=CL w=58u l=58u m=16 model=cap_cmim spiceprefix=X}
N 2640 -340 2640 -230 {lab=vgh}
N 2640 -170 2640 440 {lab=vss}
T {80 pF sets the dominant pole at vgh; the reference leg doubles the loop gain against the old vref, so 40 pF left 30 deg at ff_cold} 2660 -150 0 0 0.2 0.2 {}

T {sense divider, three equal units for a 1:3 ratio} -440 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -70 0 0 {name=RS1 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -440 -100 -300 -100 {lab=sense}
N -300 -40 -300 0 {lab=s1}
C {lab_wire.sym} -300 -20 0 0 {name=l13 lab=s1}
C {sg13g2_pr/rppd.sym} -300 30 0 0 {name=RS2 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 60 -300 100 {lab=fb}
N -300 100 -300 140 {lab=fb}
C {sg13g2_pr/rppd.sym} -300 170 0 0 {name=RS3 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 200 -300 440 {lab=vss}
T {10 kohm each, 33 uA of minimum load} -180 20 0 0 0.2 0.2 {}
