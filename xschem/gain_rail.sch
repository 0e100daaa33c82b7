v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_rail: the cells collectors, cascode bases and bias run from one rail, 1.345 V below vcc} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vbn}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=rail}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=sense}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vss}

T {reference and tail bias} 0 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {two units of iref, 50 uA} 40 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP0 l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=p0}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=p0}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vcc}
T {wide, so p0 leaves mn0 in saturation at ss_cold} 40 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPT l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=p0}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vcc}
T {50 uA tail} 240 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNR l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {one unit, 25 uA through ra} 440 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RA w=1u l=171u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=vref}
T {the reference hangs from the rail, so no pmos copy on vcc can move it: rail = (iref / 4) x ra / (1 - 0.223)} 440 -190 0 0 0.2 0.2 {}

T {sense divider, 0.223 of the rail} 600 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RS1 w=0.5u l=59.7u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=sense}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=fb}
T {about 31 kohm} 640 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RS2 w=0.5u l=17.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
T {about 9 kohm} 640 10 0 0 0.2 0.2 {}

T {error amplifier: a high rail lifts vref above fb} 800 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MPA l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=da}
C {lab_pin.sym} 780 -100 0 0 {name=l24 lab=fb}
C {lab_pin.sym} 820 -130 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 820 -100 0 0 {name=l26 lab=tail}
T {pmos pair for inputs near 0.3 V} 840 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPB l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 lab=ea}
C {lab_pin.sym} 980 -100 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 1020 -130 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1020 -100 0 0 {name=l30 lab=tail}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNA l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l31 lab=da}
C {lab_pin.sym} 780 100 0 0 {name=l32 lab=da}
C {lab_pin.sym} 820 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=vss}
T {long l for gain} 840 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l35 lab=ea}
C {lab_pin.sym} 980 100 0 0 {name=l36 lab=da}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l38 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CC w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l39 lab=ea}
C {lab_pin.sym} 1200 -70 0 0 {name=l40 lab=ez}
T {9.6 pF: dominant pole at ea} 1240 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RZ w=1u l=25u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l41 lab=ez}
C {lab_pin.sym} 1200 130 0 0 {name=l42 lab=vss}
T {zero near the pole at pg: 65 deg at ff_cold against 26 without it} 1240 110 0 0 0.2 0.2 {}

T {second stage: the pass device mirrors md} 1400 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M2 l=2u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 1380 100 0 0 {name=l44 lab=ea}
C {lab_pin.sym} 1420 130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l46 lab=vss}
T {sized with mna so that ea sits near da} 1440 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MD l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 1380 -200 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1420 -230 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 1420 -200 0 0 {name=l50 lab=vcc}
T {one five-hundredth of the pass device} 1440 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPASS l=0.45u w=100u ng=10 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l51 lab=rail}
C {lab_pin.sym} 1580 -200 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1620 -230 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1620 -200 0 0 {name=l54 lab=vcc}
T {10 mm: 9.5 mA with 80 mV of headroom at ss_hot, still 22 dB of loop gain there} 1640 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CL w=40u l=40u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l55 lab=rail}
C {lab_pin.sym} 1800 30 0 0 {name=l56 lab=vss}
T {9.6 pF at the rail} 1840 10 0 0 0.2 0.2 {}

T {start-up: with the rail at 0 V, vref and fb both sit at 0 V and the amplifier holds the pass device off} 2000 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/rhigh.sym} 2000 -200 0 0 {name=RST w=0.5u l=184u b=1 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 2000 -170 0 0 {name=l58 lab=st}
T {about 1 Mohm, 1.4 uA} 2040 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l59 lab=st}
C {lab_pin.sym} 1980 0 0 0 {name=l60 lab=rail}
C {lab_pin.sym} 2020 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l62 lab=vss}
T {holds st low once the rail passes its threshold} 2040 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 2180 0 0 0 {name=l64 lab=st}
C {lab_pin.sym} 2220 30 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l66 lab=vss}
T {pulls the pass gate down while the rail is low} 2240 10 0 0 0.2 0.2 {}
