v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
N -400 0 -360 0 {lab=in}
C {lab_pin.sym} -360 0 0 0 {name=l1 lab=in}
C {iopin.sym} -400 60 0 0 {name=p2 lab=atest}
N -400 60 -360 60 {lab=atest}
C {lab_pin.sym} -360 60 0 0 {name=l2 lab=atest}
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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -30 20 -50 {lab=vcc}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=vcc}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=in}
N 20 30 20 50 {lab=atest}
C {lab_pin.sym} 20 50 0 0 {name=l9 lab=atest}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l10 lab=vss}
T {follower, off while in is held at 0 v} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=atest}
C {lab_pin.sym} 280 -50 0 0 {name=l11 lab=atest}
N 240 0 220 0 {lab=vbn}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vbn}
N 280 30 280 50 {lab=sw}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=sw}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=vss}
T {one copy of iref from four master units} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 -30 540 -50 {lab=sw}
C {lab_pin.sym} 540 -50 0 0 {name=l15 lab=sw}
N 500 0 480 0 {lab=en}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=en}
N 540 30 540 50 {lab=vss}
C {lab_pin.sym} 540 50 0 0 {name=l17 lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l18 lab=vss}
T {source switch, wide so it drops a few mv} 480 60 0 0 0.2 0.2 {}
