v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 0 0 1 {name=p1 lab=rf}
C {iopin.sym} 1700 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -460 0 1 {name=p3 lab=vcc}
C {iopin.sym} -560 480 0 1 {name=p4 lab=vss}
C {iopin.sym} -560 340 0 1 {name=p5 lab=vbn}
C {iopin.sym} -560 -260 0 1 {name=p6 lab=en}
T {test-mode enable} -560 -540 0 0 0.3 0.3 {}
N -560 -460 -260 -460 {lab=vcc}
N -260 -460 40 -460 {lab=vcc}
N 40 -460 60 -460 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -260 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -560 -260 -300 -260 {lab=en}
N -260 -230 -260 -190 {lab=vss}
N -260 -260 -240 -260 {lab=vss}
N -240 -260 -240 -190 {lab=vss}
N -260 -190 -240 -190 {lab=vss}
C {lab_pin.sym} -260 -190 0 0 {name=l1 lab=vss}
T {en high pulls the switch gate low} -380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -260 -370 0 0 {name=R1 model=rhigh w=0.5u l=67.54u b=0 m=1 body=vss spiceprefix=X}
N -260 -460 -260 -400 {lab=vcc}
N -260 -340 -260 -330 {lab=enb}
N -260 -330 -260 -290 {lab=enb}
T {200k keeps the inverter at 7 ua} -490 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -330 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -460 40 -360 {lab=vcc}
N 40 -330 60 -330 {lab=vcc}
N 60 -460 60 -330 {lab=vcc}
N -260 -330 0 -330 {lab=enb}
C {lab_wire.sym} -120 -330 0 0 {name=l2 lab=enb}
N 40 -300 40 -240 {lab=vsw}
T {wide so the supply drop stays near 20 mv} 140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -50 0 0 {name=R2 model=rhigh w=0.5u l=169.01u b=0 m=1 body=vss spiceprefix=X}
T {holds out at 0 v when disabled} 1560 30 0 0 0.2 0.2 {}
N 40 -240 100 -240 {lab=vsw}
N 100 -240 540 -240 {lab=vsw}
N 540 -240 960 -240 {lab=vsw}
N 960 -240 1120 -240 {lab=vsw}
C {lab_wire.sym} 660 -240 0 0 {name=l3 lab=vsw}
T {rf tap and detector transistor} -560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -80 0 3 0 {name=C1 model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
N -560 0 -110 0 {lab=rf}
T {14 ff tap over about 5 ff of base, no coil: 3/4 of rfout at the base, under 1 ms of load} -500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -180 0 0 {name=R3 model=rhigh w=0.5u l=1.6u b=0 m=1 body=vss spiceprefix=X}
N 100 -240 100 -210 {lab=vsw}
N 100 -150 100 0 {lab=bd}
T {5.5k feed, settles in 2 ns at ss_cold} -190 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N -50 0 100 0 {lab=bd}
N 100 0 500 0 {lab=bd}
C {lab_wire.sym} 180 0 0 0 {name=l6 lab=bd}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=vss}
T {detector, nx=1 for the least base loss} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 150 0 0 {name=C3 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 540 30 540 100 {lab=tail}
N 540 100 540 280 {lab=tail}
N 420 100 540 100 {lab=tail}
N 420 100 420 120 {lab=tail}
C {lab_pin.sym} 420 180 0 0 {name=l9 lab=vss}
T {rf ground at the shared emitter} 280 190 0 0 0.2 0.2 {}
T {no emitter resistors: the pair's whole gain is needed for the slope at ss_hot} 180 240 0 0 0.2 0.2 {}
N 540 -240 540 -90 {lab=vsw}
N 540 -90 540 -30 {lab=vsw}
T {collector on vsw: through a resistor,} 220 -130 0 0 0.2 0.2 {}
T {its miller capacitance slowed the base} 220 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -60 0 0 {name=C4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
N 540 -90 680 -90 {lab=vsw}
C {lab_pin.sym} 680 -30 0 1 {name=l11 lab=vss}
T {rf ground at the collector} 700 0 0 0 0.2 0.2 {}
T {replica without rf} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 960 -170 0 0 {name=R6 model=rhigh w=0.5u l=1.6u b=0 m=1 body=vss spiceprefix=X}
N 960 -240 960 -200 {lab=vsw}
T {same feed as the detector} 820 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 50 0 0 {name=C5 model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
N 960 -140 960 0 {lab=br}
N 960 0 960 20 {lab=br}
C {lab_pin.sym} 960 80 0 0 {name=l12 lab=vss}
T {matches the tap load} 820 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 960 0 1080 0 {lab=br}
C {lab_wire.sym} 1040 0 0 0 {name=l13 lab=br}
N 1120 0 1160 0 {lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l14 lab=vss}
T {replica, its collector is out} 1140 40 0 0 0.2 0.2 {}
N 1120 30 1120 280 {lab=tail}
C {sg13g2_pr/rppd.sym} 1120 -170 0 0 {name=R8 model=rppd w=1.0u l=26.81u b=0 m=1 body=vss spiceprefix=X}
N 1120 -240 1120 -200 {lab=vsw}
N 1120 -140 1120 -80 {lab=out}
N 1120 -80 1120 -30 {lab=out}
T {7k sets out 0.35 v below vsw at tone off} 1140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -50 0 0 {name=C7 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
N 1120 -80 1700 -80 {lab=out}
N 1360 -20 1360 480 {lab=vss}
T {small, so out settles in 2 ns with r8} 1260 30 0 0 0.2 0.2 {}
N 1600 -20 1600 480 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 340 0 0 {name=M3 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 540 280 830 280 {lab=tail}
N 830 280 1120 280 {lab=tail}
C {lab_wire.sym} 680 280 0 0 {name=l16 lab=tail}
N 830 280 830 310 {lab=tail}
N -560 340 790 340 {lab=vbn}
N 830 370 830 480 {lab=vss}
N 830 340 850 340 {lab=vss}
N 850 340 850 480 {lab=vss}
T {tail, one copy of iref from four master units} 920 390 0 0 0.2 0.2 {}
N -560 480 830 480 {lab=vss}
N 830 480 850 480 {lab=vss}
N 850 480 1360 480 {lab=vss}
N 1360 480 1600 480 {lab=vss}
