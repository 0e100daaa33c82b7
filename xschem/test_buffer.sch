v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -180 0 1 {name=p1 lab=in}
C {iopin.sym} 520 -60 0 0 {name=p2 lab=atest}
C {iopin.sym} -440 -260 0 1 {name=p3 lab=vcc}
C {iopin.sym} -440 240 0 1 {name=p4 lab=vss}
C {iopin.sym} -440 -120 0 1 {name=p5 lab=vbn}
C {iopin.sym} -440 40 0 1 {name=p6 lab=en}
N -440 -260 300 -260 {lab=vcc}
N -440 240 -280 240 {lab=vss}
N -280 240 -260 240 {lab=vss}
N -260 240 -100 240 {lab=vss}
N -100 240 -80 240 {lab=vss}
N -80 240 300 240 {lab=vss}
N 300 240 320 240 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N -440 -180 260 -180 {lab=in}
N 300 -260 300 -210 {lab=vcc}
N 300 -180 340 -180 {lab=vss}
C {lab_pin.sym} 340 -180 0 1 {name=l1 lab=vss}
N 300 -150 300 -60 {lab=atest}
N 300 -60 300 10 {lab=atest}
N 300 -60 520 -60 {lab=atest}
T {follower, off while in is held at 0 v} 360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 40 0 0 {name=M1 l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 300 70 300 240 {lab=vss}
N 300 40 320 40 {lab=vss}
N 320 40 320 240 {lab=vss}
T {one copy of iref from four master units, switched at its gate so its whole drain voltage is left for saturation} 380 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -40 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -100 -120 -100 -70 {lab=vbn}
N -440 -120 -100 -120 {lab=vbn}
N -100 -40 -80 -40 {lab=vcc}
N -80 -90 -80 -40 {lab=vcc}
C {lab_pin.sym} -80 -90 0 1 {name=l2 lab=vcc}
N -100 -10 -100 40 {lab=gate}
N -100 40 -100 90 {lab=gate}
N -100 40 260 40 {lab=gate}
C {lab_wire.sym} 80 40 0 0 {name=l3 lab=gate}
T {gate pass, carries no dc current} -30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 120 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -100 150 -100 240 {lab=vss}
N -100 120 -80 120 {lab=vss}
N -80 120 -80 240 {lab=vss}
N -160 -40 -140 -40 {lab=enb}
N -160 -40 -160 40 {lab=enb}
N -160 40 -160 120 {lab=enb}
N -160 120 -140 120 {lab=enb}
T {holds the copy off outside test mode} -30 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -40 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -280 -90 -280 -70 {lab=vcc}
N -280 -40 -260 -40 {lab=vcc}
N -260 -90 -260 -40 {lab=vcc}
N -300 -90 -280 -90 {lab=vcc}
N -280 -90 -260 -90 {lab=vcc}
C {lab_pin.sym} -300 -90 0 0 {name=l4 lab=vcc}
N -280 -10 -280 40 {lab=enb}
N -280 40 -280 90 {lab=enb}
N -280 40 -160 40 {lab=enb}
C {lab_wire.sym} -200 40 0 0 {name=l5 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 120 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 150 -280 240 {lab=vss}
N -280 120 -260 120 {lab=vss}
N -260 120 -260 240 {lab=vss}
N -340 -40 -320 -40 {lab=en}
N -340 -40 -340 40 {lab=en}
N -340 40 -340 120 {lab=en}
N -340 120 -320 120 {lab=en}
N -440 40 -340 40 {lab=en}
T {en inverter on vcc: a 1.08 v en leaves the hv pmos 0.35 v of drive, under its threshold} -440 270 0 0 0.2 0.2 {}
