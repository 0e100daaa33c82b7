v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=sel}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vgh}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
T {driver on vgh, switches on for sel = 1} -400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -230 -280 -250 {lab=vgh}
C {lab_pin.sym} -280 -250 0 0 {name=l1 lab=vgh}
N -320 -200 -340 -200 {lab=sel}
C {lab_pin.sym} -340 -200 0 0 {name=l2 lab=sel}
N -280 -170 -280 -150 {lab=sel_n}
C {lab_pin.sym} -280 -150 0 0 {name=l3 lab=sel_n}
N -280 -200 -250 -200 {lab=vgh}
C {lab_pin.sym} -250 -200 0 1 {name=l4 lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -90 -280 -110 {lab=sel_n}
C {lab_pin.sym} -280 -110 0 0 {name=l5 lab=sel_n}
N -320 -60 -340 -60 {lab=sel}
C {lab_pin.sym} -340 -60 0 0 {name=l6 lab=sel}
N -280 -30 -280 -10 {lab=vss}
C {lab_pin.sym} -280 -10 0 0 {name=l7 lab=vss}
N -280 -60 -250 -60 {lab=vss}
C {lab_pin.sym} -250 -60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -230 -80 -250 {lab=vgh}
C {lab_pin.sym} -80 -250 0 0 {name=l9 lab=vgh}
N -120 -200 -140 -200 {lab=sel_n}
C {lab_pin.sym} -140 -200 0 0 {name=l10 lab=sel_n}
N -80 -170 -80 -150 {lab=drive}
C {lab_pin.sym} -80 -150 0 0 {name=l11 lab=drive}
N -80 -200 -50 -200 {lab=vgh}
C {lab_pin.sym} -50 -200 0 1 {name=l12 lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -90 -80 -110 {lab=drive}
C {lab_pin.sym} -80 -110 0 0 {name=l13 lab=drive}
N -120 -60 -140 -60 {lab=sel_n}
C {lab_pin.sym} -140 -60 0 0 {name=l14 lab=sel_n}
N -80 -30 -80 -10 {lab=vss}
C {lab_pin.sym} -80 -10 0 0 {name=l15 lab=vss}
N -80 -60 -50 -60 {lab=vss}
C {lab_pin.sym} -50 -60 0 1 {name=l16 lab=vss}
T {second stage sized for two 104 um gates} -120 20 0 0 0.2 0.2 {}
T {lumped branch-line hybrid, 140 ghz} 100 -340 0 0 0.2 0.2 {}
C {coil.sym} 140 -240 0 0 {name=L1 l=41.6p}
N 140 -270 140 -290 {lab=in}
C {lab_pin.sym} 140 -290 0 0 {name=l17 lab=in}
N 140 -210 140 -190 {lab=through}
C {lab_pin.sym} 140 -190 0 0 {name=l18 lab=through}
T {35 ohm arm} 160 -270 0 0 0.2 0.2 {}
C {coil.sym} 300 -240 0 0 {name=L2 l=41.6p}
N 300 -270 300 -290 {lab=out}
C {lab_pin.sym} 300 -290 0 0 {name=l19 lab=out}
N 300 -210 300 -190 {lab=coupled}
C {lab_pin.sym} 300 -190 0 0 {name=l20 lab=coupled}
T {35 ohm arm} 320 -270 0 0 0.2 0.2 {}
C {coil.sym} 460 -240 0 0 {name=L3 l=67.4p}
N 460 -270 460 -290 {lab=in}
C {lab_pin.sym} 460 -290 0 0 {name=l21 lab=in}
N 460 -210 460 -190 {lab=out}
C {lab_pin.sym} 460 -190 0 0 {name=l22 lab=out}
C {coil.sym} 620 -240 0 0 {name=L4 l=67.4p}
N 620 -270 620 -290 {lab=through}
C {lab_pin.sym} 620 -290 0 0 {name=l23 lab=through}
N 620 -210 620 -190 {lab=coupled}
C {lab_pin.sym} 620 -190 0 0 {name=l24 lab=coupled}
T {50 ohm arms, raised from 57 ph to even out the loss of the two states} 480 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -60 0 0 {name=C1 w=5.2e-6 l=5.2e-6 model=cap_cmim m=1 spiceprefix=X}
N 140 -90 140 -110 {lab=in}
C {lab_pin.sym} 140 -110 0 0 {name=l25 lab=in}
N 140 -30 140 -10 {lab=vss}
C {lab_pin.sym} 140 -10 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=C2 w=5.2e-6 l=5.2e-6 model=cap_cmim m=1 spiceprefix=X}
N 300 -90 300 -110 {lab=out}
C {lab_pin.sym} 300 -110 0 0 {name=l27 lab=out}
N 300 -30 300 -10 {lab=vss}
C {lab_pin.sym} 300 -10 0 0 {name=l28 lab=vss}
T {node c of both arms at in and out} 100 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -60 0 0 {name=C3 w=2.35e-6 l=2.35e-6 model=cap_cmim m=1 spiceprefix=X}
N 460 -90 460 -110 {lab=through}
C {lab_pin.sym} 460 -110 0 0 {name=l29 lab=through}
N 460 -30 460 -10 {lab=vss}
C {lab_pin.sym} 460 -10 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 -60 0 0 {name=C4 w=2.35e-6 l=2.35e-6 model=cap_cmim m=1 spiceprefix=X}
N 620 -90 620 -110 {lab=coupled}
C {lab_pin.sym} 620 -110 0 0 {name=l31 lab=coupled}
N 620 -30 620 -10 {lab=vss}
C {lab_pin.sym} 620 -10 0 0 {name=l32 lab=vss}
T {tops the switch capacitance up to the node c} 440 10 0 0 0.2 0.2 {}
T {reflective loads} 100 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 200 0 0 {name=MA l=0.13u w=104u ng=64 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 180 170 180 150 {lab=through}
C {lab_pin.sym} 180 150 0 0 {name=l33 lab=through}
N 140 200 120 200 {lab=gate_through}
C {lab_pin.sym} 120 200 0 0 {name=l34 lab=gate_through}
N 180 230 180 250 {lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=l35 lab=vss}
N 180 200 210 200 {lab=vss}
C {lab_pin.sym} 210 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 200 0 0 {name=MB l=0.13u w=104u ng=64 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 480 170 480 150 {lab=coupled}
C {lab_pin.sym} 480 150 0 0 {name=l37 lab=coupled}
N 440 200 420 200 {lab=gate_coupled}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=gate_coupled}
N 480 230 480 250 {lab=vss}
C {lab_pin.sym} 480 250 0 0 {name=l39 lab=vss}
N 480 200 510 200 {lab=vss}
C {lab_pin.sym} 510 200 0 1 {name=l40 lab=vss}
T {off capacitance stands in for the hybrid node c, so the phase holds at the cap corners} 100 280 0 0 0.2 0.2 {}
T {ron 8.7 ohm and coff 39 ff at 140 ghz; 1.6 um fingers balance gate and channel loss} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 380 0 0 {name=RGA w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 350 60 330 {lab=drive}
C {lab_pin.sym} 60 330 0 0 {name=l41 lab=drive}
N 60 410 60 430 {lab=gate_through}
C {lab_pin.sym} 60 430 0 0 {name=l42 lab=gate_through}
C {sg13g2_pr/rppd.sym} 200 380 0 0 {name=RGB w=0.5e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 350 200 330 {lab=drive}
C {lab_pin.sym} 200 330 0 0 {name=l43 lab=drive}
N 200 410 200 430 {lab=gate_coupled}
C {lab_pin.sym} 200 430 0 0 {name=l44 lab=gate_coupled}
T {1.5 kohm floats the gates at 140 ghz, 10-90% edge 1 ns at ss_cold} 20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 380 0 0 {name=RDA w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 350 400 330 {lab=through}
C {lab_pin.sym} 400 330 0 0 {name=l45 lab=through}
N 400 410 400 430 {lab=vss}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 540 380 0 0 {name=RDB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 350 540 330 {lab=coupled}
C {lab_pin.sym} 540 330 0 0 {name=l47 lab=coupled}
N 540 410 540 430 {lab=vss}
C {lab_pin.sym} 540 430 0 0 {name=l48 lab=vss}
T {hold the hybrid and both ports at 0 v} 380 450 0 0 0.2 0.2 {}
