v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -320 0 1 {name=p1 lab=in}
C {iopin.sym} 1240 -320 0 0 {name=p2 lab=out}
C {ipin.sym} -1160 40 0 0 {name=p3 lab=sel}
C {iopin.sym} -1200 -140 0 1 {name=p4 lab=vgh}
C {iopin.sym} -1200 360 0 1 {name=p5 lab=vss}
T {driver on vgh, switches on for sel = 1} -1200 -200 0 0 0.2 0.2 {}
N -1200 -140 -1020 -140 {lab=vgh}
N -1020 -140 -1000 -140 {lab=vgh}
N -1000 -140 -820 -140 {lab=vgh}
N -820 -140 -800 -140 {lab=vgh}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -40 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1020 -140 -1020 -70 {lab=vgh}
N -1020 -40 -1000 -40 {lab=vgh}
N -1000 -140 -1000 -40 {lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 160 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1020 190 -1020 360 {lab=vss}
N -1020 160 -1000 160 {lab=vss}
N -1000 160 -1000 360 {lab=vss}
N -1080 -40 -1060 -40 {lab=sel}
N -1080 -40 -1080 40 {lab=sel}
N -1080 40 -1080 160 {lab=sel}
N -1080 160 -1060 160 {lab=sel}
N -1020 -10 -1020 40 {lab=sel_n}
N -1020 40 -1020 130 {lab=sel_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -40 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 -140 -820 -70 {lab=vgh}
N -820 -40 -800 -40 {lab=vgh}
N -800 -140 -800 -40 {lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 160 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 190 -820 360 {lab=vss}
N -820 160 -800 160 {lab=vss}
N -800 160 -800 360 {lab=vss}
N -880 -40 -860 -40 {lab=sel_n}
N -880 -40 -880 40 {lab=sel_n}
N -880 40 -880 160 {lab=sel_n}
N -880 160 -860 160 {lab=sel_n}
N -820 -10 -820 40 {lab=drive}
N -820 40 -820 130 {lab=drive}
T {second stage sized for two 104 um gates} -740 -60 0 0 0.2 0.2 {}
N -1160 40 -1080 40 {lab=sel}
N -1020 40 -880 40 {lab=sel_n}
C {lab_wire.sym} -960 40 0 0 {name=l1 lab=sel_n}
T {lumped branch-line hybrid, 140 ghz} 120 -390 0 0 0.2 0.2 {}
C {coil.sym} 0 -190 0 0 {name=L1 l=41.6p}
T {35 ohm arm} 60 -190 0 0 0.2 0.2 {}
C {coil.sym} 800 -190 0 0 {name=L2 l=41.6p}
T {35 ohm arm} 660 -190 0 0 0.2 0.2 {}
C {coil.sym} 400 -320 3 0 {name=L3 l=67.4p}
C {coil.sym} 400 -60 3 0 {name=L4 l=67.4p}
T {50 ohm arms, raised from 57 ph to even out the loss of the two states} 100 -260 0 0 0.2 0.2 {}
N -1200 -320 0 -320 {lab=in}
N 0 -320 370 -320 {lab=in}
N 0 -320 0 -220 {lab=in}
N 430 -320 800 -320 {lab=out}
N 800 -320 1240 -320 {lab=out}
N 800 -320 800 -220 {lab=out}
N 0 -160 0 -60 {lab=through}
N 0 -60 370 -60 {lab=through}
N 800 -160 800 -60 {lab=coupled}
N 430 -60 800 -60 {lab=coupled}
C {lab_wire.sym} 200 -60 0 0 {name=l2 lab=through}
C {lab_wire.sym} 600 -60 0 0 {name=l3 lab=coupled}
C {sg13g2_pr/cap_cmim.sym} -160 -290 0 0 {name=C1 w=5.2e-6 l=5.2e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -160 -260 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -290 0 0 {name=C2 w=5.2e-6 l=5.2e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 960 -260 0 0 {name=l5 lab=vss}
T {node c of both arms at in and out} -460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 170 0 0 {name=C3 w=2.35e-6 l=2.35e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 170 0 0 {name=C4 w=2.35e-6 l=2.35e-6 model=cap_cmim m=1 spiceprefix=X}
T {tops the switch capacitance up to the node c} -330 80 0 0 0.2 0.2 {}
T {reflective loads} -400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 20 210 0 1 {name=MA l=0.13u w=104u ng=64 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 210 0 0 {name=MB l=0.13u w=104u ng=64 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {off capacitance stands in for the hybrid node c, so the phase holds at the cap corners} 120 250 0 0 0.2 0.2 {}
T {ron 8.7 ohm and coff 39 ff at 140 ghz; 1.6 um fingers balance gate and channel loss} 120 270 0 0 0.2 0.2 {}
N 0 -60 0 120 {lab=through}
N 0 120 0 180 {lab=through}
N -400 120 -200 120 {lab=through}
N -200 120 0 120 {lab=through}
N 800 -60 800 120 {lab=coupled}
N 800 120 800 180 {lab=coupled}
N 800 120 1000 120 {lab=coupled}
N 1000 120 1200 120 {lab=coupled}
N 0 240 0 360 {lab=vss}
N -40 210 0 210 {lab=vss}
N -40 210 -40 360 {lab=vss}
N 800 240 800 360 {lab=vss}
N 800 210 840 210 {lab=vss}
N 840 210 840 360 {lab=vss}
N -200 120 -200 140 {lab=through}
N -200 200 -200 360 {lab=vss}
N 1000 120 1000 140 {lab=coupled}
N 1000 200 1000 360 {lab=vss}
C {sg13g2_pr/rppd.sym} 240 130 0 0 {name=RGA w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 130 0 0 {name=RGB w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -820 40 240 40 {lab=drive}
N 240 40 560 40 {lab=drive}
C {lab_wire.sym} 120 40 0 0 {name=l6 lab=drive}
N 240 40 240 100 {lab=drive}
N 560 40 560 100 {lab=drive}
N 240 160 240 210 {lab=gate_through}
N 40 210 240 210 {lab=gate_through}
N 560 160 560 210 {lab=gate_coupled}
N 560 210 760 210 {lab=gate_coupled}
C {lab_wire.sym} 180 210 0 0 {name=l7 lab=gate_through}
C {lab_wire.sym} 720 210 0 0 {name=l8 lab=gate_coupled}
T {1.5 kohm floats the gates at 140 ghz, 10-90% edge 1 ns at ss_cold} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 170 0 0 {name=RDA w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 170 0 0 {name=RDB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 120 -400 140 {lab=through}
N -400 200 -400 360 {lab=vss}
N 1200 120 1200 140 {lab=coupled}
N 1200 200 1200 360 {lab=vss}
T {hold the hybrid and both ports at 0 v} -400 60 0 0 0.2 0.2 {}
N -1200 360 -1020 360 {lab=vss}
N -1020 360 -1000 360 {lab=vss}
N -1000 360 -820 360 {lab=vss}
N -820 360 -800 360 {lab=vss}
N -800 360 -400 360 {lab=vss}
N -400 360 -200 360 {lab=vss}
N -200 360 -40 360 {lab=vss}
N -40 360 0 360 {lab=vss}
N 0 360 800 360 {lab=vss}
N 800 360 840 360 {lab=vss}
N 840 360 1000 360 {lab=vss}
N 1000 360 1200 360 {lab=vss}
