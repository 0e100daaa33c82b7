v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_rail: the cells collectors, cascode bases and bias run from one rail, 1.345 V below vcc} -440 -700 0 0 0.3 0.3 {}
C {iopin.sym} -440 -260 0 1 {name=p1 lab=vbn}
C {iopin.sym} 1900 -340 0 0 {name=p2 lab=rail}
C {iopin.sym} -440 -200 0 1 {name=p3 lab=sense}
C {iopin.sym} -440 -500 0 1 {name=p4 lab=vcc}
C {iopin.sym} -440 360 0 1 {name=p5 lab=vss}
N -440 -500 -20 -500 {lab=vcc}
N -20 -500 220 -500 {lab=vcc}
N 220 -500 1020 -500 {lab=vcc}
N 1020 -500 1320 -500 {lab=vcc}
N -440 360 -300 360 {lab=vss}
N -300 360 120 360 {lab=vss}
N 120 360 320 360 {lab=vss}
N 320 360 600 360 {lab=vss}
N 600 360 1020 360 {lab=vss}
N 1020 360 1140 360 {lab=vss}
N 1140 360 1460 360 {lab=vss}
N 1460 360 1800 360 {lab=vss}

T {reference and tail bias} -100 -600 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -40 -260 0 0 {name=MN0 l=2u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N -440 -260 -60 -260 {lab=vbn}
N -20 -260 -20 -230 {lab=vss}
N -20 -230 -20 -200 {lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vss}
T {two units of iref, 50 uA} 10 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 1 {name=MP0 l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
N -20 -420 -20 -450 {lab=vcc}
N -20 -450 -20 -500 {lab=vcc}
N -20 -390 -20 -340 {lab=p0}
N -20 -340 -20 -290 {lab=p0}
N 20 -420 60 -420 {lab=p0}
N 60 -420 180 -420 {lab=p0}
N 60 -420 60 -340 {lab=p0}
N 60 -340 -20 -340 {lab=p0}
C {lab_wire.sym} 130 -420 0 0 {name=l2 lab=p0}
T {wide, so p0 leaves mn0 in saturation at ss_cold} -380 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=MPT l=1u w=40u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
N 220 -420 220 -450 {lab=vcc}
N 220 -450 220 -500 {lab=vcc}
N 220 -390 220 -160 {lab=tail}
T {50 uA tail} 300 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 -40 0 1 {name=MNR l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -40 480 -10 {lab=vss}
N 480 -10 480 10 {lab=vss}
C {lab_pin.sym} 480 10 0 0 {name=l3 lab=vss}
N 520 -40 540 -40 {lab=vbn}
C {lab_pin.sym} 540 -40 0 1 {name=l4 lab=vbn}
N 480 -210 480 -100 {lab=vref}
N 480 -100 480 -70 {lab=vref}
T {one unit, 25 uA through ra} 590 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 480 -240 0 0 {name=RA w=1u l=171u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 480 -270 480 -300 {lab=sense}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=sense}
T {the reference hangs from the rail, so no pmos copy on vcc can move it: rail = (iref / 4) x ra / (1 - 0.223)} 400 -350 0 0 0.2 0.2 {}

T {sense divider, 0.223 of the rail} -440 -340 0 0 0.25 0.25 {}

C {sg13g2_pr/rppd.sym} -300 -170 0 0 {name=RS1 w=0.5u l=59.7u b=0 m=1 model=rppd body=vss spiceprefix=X}
N -440 -200 -300 -200 {lab=sense}
N -300 -140 -300 -100 {lab=fb}
N -300 -100 -300 -60 {lab=fb}
T {about 31 kohm} -180 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -300 -30 0 0 {name=RS2 w=0.5u l=17.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
N -300 0 -300 360 {lab=vss}
T {about 9 kohm} -180 -40 0 0 0.2 0.2 {}

T {error amplifier: a high rail lifts vref above fb} 100 -600 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MPA l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -300 -100 80 -100 {lab=fb}
C {lab_wire.sym} -200 -100 0 0 {name=l6 lab=fb}
N 120 -100 120 -130 {lab=tail}
N 120 -130 120 -160 {lab=tail}
N 120 -160 220 -160 {lab=tail}
N 220 -160 320 -160 {lab=tail}
N 320 -160 320 -130 {lab=tail}
C {lab_wire.sym} 170 -160 0 0 {name=l7 lab=tail}
T {pmos pair for inputs near 0.3 V} -100 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 -100 0 1 {name=MPB l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -100 320 -130 {lab=tail}
N 360 -100 480 -100 {lab=vref}
C {lab_wire.sym} 430 -100 0 0 {name=l8 lab=vref}

C {sg13g2_pr/sg13_hv_nmos.sym} 140 100 0 1 {name=MNA l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -70 120 20 {lab=da}
N 120 20 120 70 {lab=da}
N 160 100 200 100 {lab=da}
N 200 100 280 100 {lab=da}
N 200 100 200 20 {lab=da}
N 200 20 120 20 {lab=da}
C {lab_wire.sym} 240 100 0 0 {name=l9 lab=da}
N 120 100 120 130 {lab=vss}
N 120 130 120 360 {lab=vss}
T {long l for gain} 30 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MNB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -70 320 40 {lab=ea}
N 320 40 320 70 {lab=ea}
N 320 100 320 130 {lab=vss}
N 320 130 320 360 {lab=vss}

C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=CC w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
N 320 40 600 40 {lab=ea}
N 600 40 980 40 {lab=ea}
C {lab_wire.sym} 440 40 0 0 {name=l10 lab=ea}
N 600 40 600 130 {lab=ea}
T {9.6 pF: dominant pole at ea} 620 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=RZ w=1u l=25u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 600 190 600 230 {lab=ez}
C {lab_wire.sym} 600 210 0 0 {name=l11 lab=ez}
N 600 290 600 360 {lab=vss}
T {zero near the pole at pg: 65 deg at ff_cold against 26 without it} 620 300 0 0 0.2 0.2 {}

T {second stage: the pass device mirrors md} 960 -600 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=M2 l=2u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 40 1020 70 {lab=vss}
N 1020 70 1020 360 {lab=vss}
T {sized with mna so that ea sits near da} 760 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -420 0 1 {name=MD l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -420 1020 -450 {lab=vcc}
N 1020 -450 1020 -500 {lab=vcc}
N 1020 -390 1020 -340 {lab=pg}
N 1020 -340 1020 10 {lab=pg}
N 1060 -420 1140 -420 {lab=pg}
N 1140 -420 1280 -420 {lab=pg}
N 1140 -420 1140 -340 {lab=pg}
N 1140 -340 1020 -340 {lab=pg}
C {lab_wire.sym} 1220 -420 0 0 {name=l12 lab=pg}
T {one five-hundredth of the pass device} 720 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -420 0 0 {name=MPASS l=0.45u w=100u ng=10 m=100 model=sg13_hv_pmos spiceprefix=X}
N 1320 -420 1320 -450 {lab=vcc}
N 1320 -450 1320 -500 {lab=vcc}
N 1320 -390 1320 -340 {lab=rail}
N 1320 -340 1600 -340 {lab=rail}
N 1600 -340 1800 -340 {lab=rail}
N 1800 -340 1900 -340 {lab=rail}
T {10 mm: 9.5 mA with 80 mV of headroom at ss_hot, still 22 dB of loop gain there} 1420 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=CL w=40u l=40u m=4 model=cap_cmim spiceprefix=X}
N 1800 -340 1800 70 {lab=rail}
N 1800 130 1800 360 {lab=vss}
T {9.6 pF at the rail} 1820 140 0 0 0.2 0.2 {}

T {start-up: with the rail at 0 V, vref and fb both sit at 0 V and the amplifier holds the pass device off} 1420 -600 0 0 0.25 0.25 {}

C {sg13g2_pr/rhigh.sym} 1460 -210 0 0 {name=RST w=0.5u l=184u b=1 m=1 model=rhigh body=vss spiceprefix=X}
N 1460 -240 1460 -270 {lab=vcc}
C {lab_pin.sym} 1460 -270 0 0 {name=l13 lab=vcc}
N 1460 -180 1460 -140 {lab=st}
N 1460 -140 1460 -90 {lab=st}
T {about 1 Mohm, 1.4 uA} 1480 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 1 {name=MSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 -60 1460 -30 {lab=vss}
N 1460 -30 1460 360 {lab=vss}
N 1500 -60 1600 -60 {lab=rail}
N 1600 -60 1600 -340 {lab=rail}
T {holds st low once the rail passes its threshold} 1480 0 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -140 0 1 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -340 1140 -170 {lab=pg}
N 1140 -140 1140 -110 {lab=vss}
N 1140 -110 1140 360 {lab=vss}
N 1180 -140 1460 -140 {lab=st}
C {lab_wire.sym} 1320 -140 0 0 {name=l14 lab=st}
T {pulls the pass gate down while the rail is low} 1190 -120 0 0 0.2 0.2 {}
