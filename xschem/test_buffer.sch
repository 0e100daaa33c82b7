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
N 240 0 220 0 {lab=gate}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=gate}
N 280 30 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=vss}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=vss}
T {one copy of iref from four master units, switched at its gate so its whole drain voltage is left for saturation} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -30 540 -50 {lab=vbn}
C {lab_pin.sym} 540 -50 0 0 {name=l15 lab=vbn}
N 500 0 480 0 {lab=enb}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=enb}
N 540 30 540 50 {lab=gate}
C {lab_pin.sym} 540 50 0 0 {name=l17 lab=gate}
N 540 0 560 0 {lab=vcc}
C {lab_pin.sym} 560 0 0 0 {name=l18 lab=vcc}
T {gate pass, carries no dc current} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -30 780 -50 {lab=gate}
C {lab_pin.sym} 780 -50 0 0 {name=l19 lab=gate}
N 740 0 720 0 {lab=enb}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=enb}
N 780 30 780 50 {lab=vss}
C {lab_pin.sym} 780 50 0 0 {name=l21 lab=vss}
N 780 0 800 0 {lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l22 lab=vss}
T {holds the copy off outside test mode} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -90 1020 -110 {lab=vcc}
C {lab_pin.sym} 1020 -110 0 0 {name=l23 lab=vcc}
N 980 -60 960 -60 {lab=en}
C {lab_pin.sym} 960 -60 0 0 {name=l24 lab=en}
N 1020 -30 1020 30 {lab=enb}
C {lab_pin.sym} 1040 0 2 0 {name=l25 lab=enb}
N 1020 0 1040 0 {lab=enb}
N 1020 -60 1040 -60 {lab=vcc}
C {lab_pin.sym} 1040 -60 2 0 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 60 960 60 {lab=en}
C {lab_pin.sym} 960 60 0 0 {name=l27 lab=en}
N 1020 90 1020 110 {lab=vss}
C {lab_pin.sym} 1020 110 0 0 {name=l28 lab=vss}
N 1020 60 1040 60 {lab=vss}
C {lab_pin.sym} 1040 60 2 0 {name=l29 lab=vss}
T {en inverter on vcc: a 1.08 v en leaves the hv pmos 0.35 v of drive, under its threshold} 940 140 0 0 0.2 0.2 {}
