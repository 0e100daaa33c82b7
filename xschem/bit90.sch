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
T {driver on vgh, bypass for sel = 0 and delay for sel = 1} -400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -230 -280 -250 {lab=vgh}
C {lab_pin.sym} -280 -250 0 0 {name=l1 lab=vgh}
N -320 -200 -340 -200 {lab=sel}
C {lab_pin.sym} -340 -200 0 0 {name=l2 lab=sel}
N -280 -170 -280 -150 {lab=bypass}
C {lab_pin.sym} -280 -150 0 0 {name=l3 lab=bypass}
N -280 -200 -250 -200 {lab=vgh}
C {lab_pin.sym} -250 -200 0 1 {name=l4 lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -90 -280 -110 {lab=bypass}
C {lab_pin.sym} -280 -110 0 0 {name=l5 lab=bypass}
N -320 -60 -340 -60 {lab=sel}
C {lab_pin.sym} -340 -60 0 0 {name=l6 lab=sel}
N -280 -30 -280 -10 {lab=vss}
C {lab_pin.sym} -280 -10 0 0 {name=l7 lab=vss}
N -280 -60 -250 -60 {lab=vss}
C {lab_pin.sym} -250 -60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -230 -80 -250 {lab=vgh}
C {lab_pin.sym} -80 -250 0 0 {name=l9 lab=vgh}
N -120 -200 -140 -200 {lab=bypass}
C {lab_pin.sym} -140 -200 0 0 {name=l10 lab=bypass}
N -80 -170 -80 -150 {lab=delay}
C {lab_pin.sym} -80 -150 0 0 {name=l11 lab=delay}
N -80 -200 -50 -200 {lab=vgh}
C {lab_pin.sym} -50 -200 0 1 {name=l12 lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -90 -80 -110 {lab=delay}
C {lab_pin.sym} -80 -110 0 0 {name=l13 lab=delay}
N -120 -60 -140 -60 {lab=bypass}
C {lab_pin.sym} -140 -60 0 0 {name=l14 lab=bypass}
N -80 -30 -80 -10 {lab=vss}
C {lab_pin.sym} -80 -10 0 0 {name=l15 lab=vss}
N -80 -60 -50 -60 {lab=vss}
C {lab_pin.sym} -50 -60 0 1 {name=l16 lab=vss}
T {the second stage gives the complement for s2} -120 20 0 0 0.2 0.2 {}
T {quarter-wave tee line, 140 ghz} 100 -340 0 0 0.2 0.2 {}
C {coil.sym} 140 -240 0 0 {name=LA l=61p}
N 140 -270 140 -290 {lab=in}
C {lab_pin.sym} 140 -290 0 0 {name=l17 lab=in}
N 140 -210 140 -190 {lab=mid}
C {lab_pin.sym} 140 -190 0 0 {name=l18 lab=mid}
C {coil.sym} 300 -240 0 0 {name=LB l=61p}
N 300 -270 300 -290 {lab=mid}
C {lab_pin.sym} 300 -290 0 0 {name=l19 lab=mid}
N 300 -210 300 -190 {lab=out}
C {lab_pin.sym} 300 -190 0 0 {name=l20 lab=out}
T {series arms, 61 ph with cm for 95 deg at tt} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -240 0 0 {name=CM w=3.75e-6 l=3.75e-6 model=cap_cmim m=1 spiceprefix=X}
N 460 -270 460 -290 {lab=mid}
C {lab_pin.sym} 460 -290 0 0 {name=l21 lab=mid}
N 460 -210 460 -190 {lab=shunt}
C {lab_pin.sym} 460 -190 0 0 {name=l22 lab=shunt}
T {21.1 ff with s2 on gives the line its shunt c; the bit is centred near 95 deg so that it still reads 89 deg at cap bcs, where the fine range is least} 480 -290 0 0 0.2 0.2 {}
T {the junction capacitance of s1 at in and out makes up the rest} 480 -270 0 0 0.2 0.2 {}
T {bypass switch s1} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 60 0 0 {name=M1 l=0.13u w=50u ng=25 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 180 30 180 10 {lab=in}
C {lab_pin.sym} 180 10 0 0 {name=l23 lab=in}
N 140 60 120 60 {lab=gate_bypass}
C {lab_pin.sym} 120 60 0 0 {name=l24 lab=gate_bypass}
N 180 90 180 110 {lab=out}
C {lab_pin.sym} 180 110 0 0 {name=l25 lab=out}
N 180 60 210 60 {lab=vss}
C {lab_pin.sym} 210 60 0 1 {name=l26 lab=vss}
T {ron 18 ohm against the 18 ff it puts across the line when off} 100 140 0 0 0.2 0.2 {}
C {coil.sym} 300 60 0 0 {name=LP1 l=72.2p}
N 300 30 300 10 {lab=in}
C {lab_pin.sym} 300 10 0 0 {name=l27 lab=in}
N 300 90 300 110 {lab=out}
C {lab_pin.sym} 300 110 0 0 {name=l28 lab=out}
T {resonates the off capacitance of s1} 320 110 0 0 0.2 0.2 {}
T {shunt switch s2, on in the delay state} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 60 0 0 {name=M2 l=0.13u w=86u ng=43 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 580 30 580 10 {lab=shunt}
C {lab_pin.sym} 580 10 0 0 {name=l29 lab=shunt}
N 540 60 520 60 {lab=gate_delay}
C {lab_pin.sym} 520 60 0 0 {name=l30 lab=gate_delay}
N 580 90 580 110 {lab=vss}
C {lab_pin.sym} 580 110 0 0 {name=l31 lab=vss}
N 580 60 610 60 {lab=vss}
C {lab_pin.sym} 610 60 0 1 {name=l32 lab=vss}
T {ron 10 ohm in series with cm} 500 140 0 0 0.2 0.2 {}
C {coil.sym} 700 60 0 0 {name=LP2 l=34.5p}
N 700 30 700 10 {lab=shunt}
C {lab_pin.sym} 700 10 0 0 {name=l33 lab=shunt}
N 700 90 700 110 {lab=vss}
C {lab_pin.sym} 700 110 0 0 {name=l34 lab=vss}
T {opens cm in the bypass state} 720 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 280 0 0 {name=RG1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 250 60 230 {lab=bypass}
C {lab_pin.sym} 60 230 0 0 {name=l35 lab=bypass}
N 60 310 60 330 {lab=gate_bypass}
C {lab_pin.sym} 60 330 0 0 {name=l36 lab=gate_bypass}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RG2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 250 200 230 {lab=delay}
C {lab_pin.sym} 200 230 0 0 {name=l37 lab=delay}
N 200 310 200 330 {lab=gate_delay}
C {lab_pin.sym} 200 330 0 0 {name=l38 lab=gate_delay}
T {3 kohm floats the gates at 140 ghz} 20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=RD1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 250 400 230 {lab=in}
C {lab_pin.sym} 400 230 0 0 {name=l39 lab=in}
N 400 310 400 330 {lab=vss}
C {lab_pin.sym} 400 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 540 280 0 0 {name=RD2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 250 540 230 {lab=shunt}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=shunt}
N 540 310 540 330 {lab=vss}
C {lab_pin.sym} 540 330 0 0 {name=l42 lab=vss}
T {hold the line, both ports and s2 at 0 v} 380 350 0 0 0.2 0.2 {}
