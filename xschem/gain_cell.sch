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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M1 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -70 20 -90 {lab=p0}
C {lab_pin.sym} 20 -90 0 0 {name=l6 lab=p0}
N -20 -40 -40 -40 {lab=vbn}
C {lab_pin.sym} -40 -40 0 0 {name=l7 lab=vbn}
N 20 -10 20 10 {lab=vss}
C {lab_pin.sym} 20 10 0 0 {name=l8 lab=vss}
N 20 -40 40 -40 {lab=vss}
C {lab_pin.sym} 40 -40 0 0 {name=l9 lab=vss}
T {one master unit, 25 ua} -40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -40 0 0 {name=M2 w=40u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -70 280 -90 {lab=vcc}
C {lab_pin.sym} 280 -90 0 0 {name=l10 lab=vcc}
N 240 -40 220 -40 {lab=p0}
C {lab_pin.sym} 220 -40 0 0 {name=l11 lab=p0}
N 280 -10 280 10 {lab=p0}
C {lab_pin.sym} 280 10 0 0 {name=l12 lab=p0}
N 280 -40 300 -40 {lab=vcc}
C {lab_pin.sym} 300 -40 0 0 {name=l13 lab=vcc}
T {wide, so vgs stays near vt at ss_cold} 220 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -40 0 0 {name=M3 w=40u l=1u ng=8 m=8 model=sg13_hv_pmos spiceprefix=X}
N 540 -70 540 -90 {lab=vcc}
C {lab_pin.sym} 540 -90 0 0 {name=l14 lab=vcc}
N 500 -40 480 -40 {lab=p0}
C {lab_pin.sym} 480 -40 0 0 {name=l15 lab=p0}
N 540 -10 540 10 {lab=d}
C {lab_pin.sym} 540 10 0 0 {name=l16 lab=d}
N 540 -40 560 -40 {lab=vcc}
C {lab_pin.sym} 560 -40 0 0 {name=l17 lab=vcc}
T {200 ua into the mirror diode} 480 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 -40 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 800 -70 800 -90 {lab=d}
C {lab_pin.sym} 800 -90 0 0 {name=l18 lab=d}
N 760 -40 740 -40 {lab=d}
C {lab_pin.sym} 740 -40 0 0 {name=l19 lab=d}
N 800 -10 800 10 {lab=e}
C {lab_pin.sym} 800 10 0 0 {name=l20 lab=e}
N 800 -40 820 -40 {lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l21 lab=vss}
T {mirror diode, a third of the rf device} 740 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 -40 0 0 {name=R1 model=rsil w=1u l=68.57u b=0 m=1 body=vss spiceprefix=X}
N 1040 -70 1040 -90 {lab=e}
C {lab_pin.sym} 1040 -90 0 0 {name=l22 lab=e}
N 1040 -10 1040 10 {lab=vss}
C {lab_pin.sym} 1040 10 0 0 {name=l23 lab=vss}
T {rsil drop tracks vt, so ic holds over temperature} 1000 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=R2 model=rsil w=1u l=13.78u b=0 m=1 body=vss spiceprefix=X}
N 0 190 0 170 {lab=d}
C {lab_pin.sym} 0 170 0 0 {name=l24 lab=d}
N 0 250 0 270 {lab=nb}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=nb}
T {100 ohm base feed, so the q1 base current drop barely follows beta} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=C1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
N 260 190 260 170 {lab=nb}
C {lab_pin.sym} 260 170 0 0 {name=l26 lab=nb}
N 260 250 260 270 {lab=vss}
C {lab_pin.sym} 260 270 0 0 {name=l27 lab=vss}
T {rf ground for the input shunt coil} 220 280 0 0 0.2 0.2 {}
T {cascode base regulator} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M4 w=40u l=1u ng=8 m=12 model=sg13_hv_pmos spiceprefix=X}
N 20 570 20 550 {lab=vcc}
C {lab_pin.sym} 20 550 0 0 {name=l28 lab=vcc}
N -20 600 -40 600 {lab=p0}
C {lab_pin.sym} -40 600 0 0 {name=l29 lab=p0}
N 20 630 20 650 {lab=kc}
C {lab_pin.sym} 20 650 0 0 {name=l30 lab=kc}
N 20 600 40 600 {lab=vcc}
C {lab_pin.sym} 40 600 0 0 {name=l31 lab=vcc}
T {feed, in triode with 60 mv left at ss corners} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=M5 w=10u l=2u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 280 570 280 550 {lab=s}
C {lab_pin.sym} 280 550 0 0 {name=l32 lab=s}
N 240 600 220 600 {lab=vbn}
C {lab_pin.sym} 220 600 0 0 {name=l33 lab=vbn}
N 280 630 280 650 {lab=vss}
C {lab_pin.sym} 280 650 0 0 {name=l34 lab=vss}
N 280 600 300 600 {lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l35 lab=vss}
T {one copy of iref through r3 and r4} 220 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 600 0 0 {name=R3 model=rsil w=0.5u l=227.17u b=0 m=1 body=vss spiceprefix=X}
N 520 570 520 550 {lab=kc}
C {lab_pin.sym} 520 550 0 0 {name=l36 lab=kc}
N 520 630 520 650 {lab=t}
C {lab_pin.sym} 520 650 0 0 {name=l37 lab=t}
T {rsil share sets a flat vk from -40 to 85 c} 480 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R4 model=rppd w=1u l=6.86u b=0 m=1 body=vss spiceprefix=X}
N 780 570 780 550 {lab=t}
C {lab_pin.sym} 780 550 0 0 {name=l38 lab=t}
N 780 630 780 650 {lab=s}
C {lab_pin.sym} 780 650 0 0 {name=l39 lab=s}
T {vk = vbe(q4) + 100 ua x (r3 + r4) + 0.1 v} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 1060 570 1060 550 {lab=x}
C {lab_pin.sym} 1060 550 0 0 {name=l40 lab=x}
N 1020 600 1000 600 {lab=s}
C {lab_pin.sym} 1000 600 0 0 {name=l41 lab=s}
N 1060 630 1060 650 {lab=ea}
C {lab_pin.sym} 1060 650 0 0 {name=l42 lab=ea}
N 1060 600 1080 600 {lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l43 lab=vss}
T {error amplifier} 1000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=R5 model=rppd w=1u l=15.21u b=0 m=1 body=vss spiceprefix=X}
N 0 830 0 810 {lab=ea}
C {lab_pin.sym} 0 810 0 0 {name=l44 lab=ea}
N 0 890 0 910 {lab=vss}
C {lab_pin.sym} 0 910 0 0 {name=l45 lab=vss}
T {degeneration lowers the first-stage gm for the miller loop} -40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 860 0 0 {name=M6 w=40u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 830 280 810 {lab=vcc}
C {lab_pin.sym} 280 810 0 0 {name=l46 lab=vcc}
N 240 860 220 860 {lab=p0}
C {lab_pin.sym} 220 860 0 0 {name=l47 lab=p0}
N 280 890 280 910 {lab=x}
C {lab_pin.sym} 280 910 0 0 {name=l48 lab=x}
N 280 860 300 860 {lab=vcc}
C {lab_pin.sym} 300 860 0 0 {name=l49 lab=vcc}
T {error amplifier load} 220 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 860 0 0 {name=M7 w=40u l=0.5u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
N 540 830 540 810 {lab=kc}
C {lab_pin.sym} 540 810 0 0 {name=l50 lab=kc}
N 500 860 480 860 {lab=x}
C {lab_pin.sym} 480 860 0 0 {name=l51 lab=x}
N 540 890 540 910 {lab=vss}
C {lab_pin.sym} 540 910 0 0 {name=l52 lab=vss}
N 540 860 560 860 {lab=kc}
C {lab_pin.sym} 560 860 0 0 {name=l53 lab=kc}
T {shunt device, sinks what q2 base and m5 do not take} 480 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 860 0 0 {name=C2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
N 780 830 780 810 {lab=x}
C {lab_pin.sym} 780 810 0 0 {name=l54 lab=x}
N 780 890 780 910 {lab=xz}
C {lab_pin.sym} 780 910 0 0 {name=l55 lab=xz}
T {miller compensation across m7} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 860 0 0 {name=RZ w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 830 0 0 {name=l200 lab=xz}
C {lab_pin.sym} 900 890 0 0 {name=l201 lab=kc}
T {3 kohm zero: 23 deg of margin at ff_cold without it} 880 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 860 0 0 {name=C3 model=cap_cmim w=12.89u l=12.89u m=1 spiceprefix=X}
N 1040 830 1040 810 {lab=kc}
C {lab_pin.sym} 1040 810 0 0 {name=l56 lab=kc}
N 1040 890 1040 910 {lab=vss}
C {lab_pin.sym} 1040 910 0 0 {name=l57 lab=vss}
T {0.25 pf: a larger decoupling lowers the margin} 1000 920 0 0 0.2 0.2 {}
T {rf path} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1240 0 0 {name=C4 model=cap_cmim w=29.86u l=29.86u m=1 spiceprefix=X}
N 0 1210 0 1190 {lab=in}
C {lab_pin.sym} 0 1190 0 0 {name=l58 lab=in}
N 0 1270 0 1290 {lab=a}
C {lab_pin.sym} 0 1290 0 0 {name=l59 lab=a}
T {dc block, input match} -40 1300 0 0 0.2 0.2 {}
C {coil.sym} 260 1240 0 0 {name=L1 l=65.74p}
N 260 1210 260 1190 {lab=a}
C {lab_pin.sym} 260 1190 0 0 {name=l60 lab=a}
N 260 1270 260 1290 {lab=nb}
C {lab_pin.sym} 260 1290 0 0 {name=l61 lab=nb}
T {shunt input match} 220 1300 0 0 0.2 0.2 {}
C {coil.sym} 520 1240 0 0 {name=L2 l=2.35p}
N 520 1210 520 1190 {lab=a}
C {lab_pin.sym} 520 1190 0 0 {name=l62 lab=a}
N 520 1270 520 1290 {lab=b}
C {lab_pin.sym} 520 1290 0 0 {name=l63 lab=b}
T {series input match} 480 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
N 800 1210 800 1190 {lab=m}
C {lab_pin.sym} 800 1190 0 0 {name=l64 lab=m}
N 760 1240 740 1240 {lab=b}
C {lab_pin.sym} 740 1240 0 0 {name=l65 lab=b}
N 800 1270 800 1290 {lab=vss}
C {lab_pin.sym} 800 1290 0 0 {name=l66 lab=vss}
N 800 1240 820 1240 {lab=vss}
C {lab_pin.sym} 820 1240 0 0 {name=l67 lab=vss}
T {nx=3 near peak ft at 4 ma} 740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1240 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
N 1060 1210 1060 1190 {lab=c}
C {lab_pin.sym} 1060 1190 0 0 {name=l68 lab=c}
N 1020 1240 1000 1240 {lab=k}
C {lab_pin.sym} 1000 1240 0 0 {name=l69 lab=k}
N 1060 1270 1060 1290 {lab=m}
C {lab_pin.sym} 1060 1290 0 0 {name=l70 lab=m}
N 1060 1240 1080 1240 {lab=vss}
C {lab_pin.sym} 1080 1240 0 0 {name=l71 lab=vss}
T {cascode} 1000 1300 0 0 0.2 0.2 {}
C {coil.sym} 0 1500 0 0 {name=L3 l=2.8p}
N 0 1470 0 1450 {lab=k}
C {lab_pin.sym} 0 1450 0 0 {name=l72 lab=k}
N 0 1530 0 1550 {lab=kc}
C {lab_pin.sym} 0 1550 0 0 {name=l73 lab=kc}
T {base lead to the decoupling} -40 1560 0 0 0.2 0.2 {}
C {coil.sym} 260 1500 0 0 {name=L4 l=68.54p}
N 260 1470 260 1450 {lab=c}
C {lab_pin.sym} 260 1450 0 0 {name=l74 lab=c}
N 260 1530 260 1550 {lab=vcc}
C {lab_pin.sym} 260 1550 0 0 {name=l75 lab=vcc}
T {collector load} 220 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 1500 0 0 {name=R6 model=rsil w=0.5u l=43.75u b=0 m=1 body=vss spiceprefix=X}
N 520 1470 520 1450 {lab=c}
C {lab_pin.sym} 520 1450 0 0 {name=l76 lab=c}
N 520 1530 520 1550 {lab=vcc}
C {lab_pin.sym} 520 1550 0 0 {name=l77 lab=vcc}
T {610 ohm rsil, its positive tc loads the collector least at ss_hot and most at ff_cold} 480 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1500 0 0 {name=C5 model=cap_cmim w=2.98u l=2.98u m=1 spiceprefix=X}
N 780 1470 780 1450 {lab=c}
C {lab_pin.sym} 780 1450 0 0 {name=l78 lab=c}
N 780 1530 780 1550 {lab=out}
C {lab_pin.sym} 780 1550 0 0 {name=l79 lab=out}
T {output series match and dc block} 740 1560 0 0 0.2 0.2 {}
C {coil.sym} 1040 1500 0 0 {name=L5 l=468.93p}
N 1040 1470 1040 1450 {lab=out}
C {lab_pin.sym} 1040 1450 0 0 {name=l80 lab=out}
N 1040 1530 1040 1550 {lab=vss}
C {lab_pin.sym} 1040 1550 0 0 {name=l81 lab=vss}
T {output shunt match, holds out at 0 v} 1000 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 0 1730 0 1710 {lab=vcc}
C {lab_pin.sym} 0 1710 0 0 {name=l82 lab=vcc}
N 0 1790 0 1810 {lab=vss}
C {lab_pin.sym} 0 1810 0 0 {name=l83 lab=vss}
T {local supply decoupling} -40 1820 0 0 0.2 0.2 {}
