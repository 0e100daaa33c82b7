v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=in}
C {iopin.sym} 700 -100 0 0 {name=p2 lab=out}
C {ipin.sym} -1000 190 0 0 {name=p3 lab=sel}
C {iopin.sym} -1040 20 0 1 {name=p4 lab=vgh}
C {iopin.sym} -1040 400 0 1 {name=p5 lab=vss}
T {driver on vgh, bypass for sel = 0 and delay for sel = 1} -1040 -40 0 0 0.2 0.2 {}
N -1040 20 -820 20 {lab=vgh}
N -820 20 -800 20 {lab=vgh}
N -800 20 -620 20 {lab=vgh}
N -620 20 -600 20 {lab=vgh}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 20 -820 70 {lab=vgh}
N -820 100 -800 100 {lab=vgh}
N -800 20 -800 100 {lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 280 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 310 -820 400 {lab=vss}
N -820 280 -800 280 {lab=vss}
N -800 280 -800 400 {lab=vss}
N -880 100 -860 100 {lab=sel}
N -880 100 -880 190 {lab=sel}
N -880 190 -880 280 {lab=sel}
N -880 280 -860 280 {lab=sel}
N -820 130 -820 190 {lab=bypass}
N -820 190 -820 250 {lab=bypass}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -620 20 -620 70 {lab=vgh}
N -620 100 -600 100 {lab=vgh}
N -600 20 -600 100 {lab=vgh}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 280 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 310 -620 400 {lab=vss}
N -620 280 -600 280 {lab=vss}
N -600 280 -600 400 {lab=vss}
N -680 100 -660 100 {lab=bypass}
N -680 100 -680 190 {lab=bypass}
N -680 190 -680 280 {lab=bypass}
N -680 280 -660 280 {lab=bypass}
N -620 130 -620 190 {lab=delay}
N -620 190 -620 250 {lab=delay}
T {the second stage gives the complement for s2} -560 60 0 0 0.2 0.2 {}
N -1000 190 -880 190 {lab=sel}
N -820 190 -720 190 {lab=bypass}
N -720 190 -680 190 {lab=bypass}
N -720 -480 -720 190 {lab=bypass}
N -720 -480 480 -480 {lab=bypass}
N 480 -480 480 -440 {lab=bypass}
C {lab_wire.sym} -160 -480 0 0 {name=l1 lab=bypass}
T {quarter-wave tee line, 140 ghz} 20 -60 0 0 0.2 0.2 {}
C {coil.sym} 120 -100 3 0 {name=LA l=61p}
N -200 -100 -80 -100 {lab=in}
N -80 -100 0 -100 {lab=in}
N 0 -100 90 -100 {lab=in}
N 150 -100 280 -100 {lab=mid}
C {lab_wire.sym} 220 -100 0 0 {name=l2 lab=mid}
C {coil.sym} 420 -100 3 0 {name=LB l=61p}
N 280 -100 390 -100 {lab=mid}
N 450 -100 560 -100 {lab=out}
N 560 -100 700 -100 {lab=out}
T {series arms, 61 ph with cm for 95 deg at tt} 20 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 -10 0 0 {name=CM w=3.75e-6 l=3.75e-6 model=cap_cmim m=1 spiceprefix=X}
N 280 -100 280 -40 {lab=mid}
T {21.1 ff with s2 on gives the line its shunt c; the bit is centred near 95 deg so that it still reads 89 deg at cap bcs, where the fine range is least} 360 -60 0 0 0.2 0.2 {}
T {the junction capacitance of s1 at in and out makes up the rest} 360 -40 0 0 0.2 0.2 {}
T {bypass switch s1} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 280 -330 0 1 {name=M1 l=0.13u w=50u ng=25 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -360 0 -220 {lab=in}
N 0 -220 0 -100 {lab=in}
N 0 -360 260 -360 {lab=in}
N 260 -300 260 -280 {lab=out}
N 260 -280 560 -280 {lab=out}
N 560 -280 560 -220 {lab=out}
N 560 -220 560 -100 {lab=out}
N 160 -330 260 -330 {lab=vss}
C {lab_pin.sym} 160 -330 0 0 {name=l3 lab=vss}
T {ron 18 ohm against the 18 ff it puts across the line when off} 320 -320 0 0 0.2 0.2 {}
C {coil.sym} 280 -220 3 0 {name=LP1 l=72.2p}
N 0 -220 250 -220 {lab=in}
N 310 -220 560 -220 {lab=out}
T {resonates the off capacitance of s1} 100 -190 0 0 0.2 0.2 {}
T {shunt switch s2, on in the delay state} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 250 0 0 {name=M2 l=0.13u w=86u ng=43 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 280 20 280 120 {lab=shunt}
N 280 120 280 220 {lab=shunt}
N 280 120 480 120 {lab=shunt}
N 480 120 640 120 {lab=shunt}
C {lab_wire.sym} 340 120 0 0 {name=l4 lab=shunt}
N 280 280 280 400 {lab=vss}
N 280 250 320 250 {lab=vss}
N 320 250 320 400 {lab=vss}
T {ron 10 ohm in series with cm} 20 210 0 0 0.2 0.2 {}
C {coil.sym} 480 250 0 0 {name=LP2 l=34.5p}
N 480 120 480 220 {lab=shunt}
N 480 280 480 400 {lab=vss}
T {opens cm in the bypass state} 500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -410 0 0 {name=RG1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 480 -380 480 -330 {lab=gate_bypass}
N 300 -330 480 -330 {lab=gate_bypass}
C {lab_wire.sym} 400 -330 0 0 {name=l5 lab=gate_bypass}
C {sg13g2_pr/rppd.sym} -480 220 0 0 {name=RG2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -620 190 -480 190 {lab=delay}
C {lab_wire.sym} -540 190 0 0 {name=l6 lab=delay}
N -480 250 240 250 {lab=gate_delay}
C {lab_wire.sym} -300 250 0 0 {name=l7 lab=gate_delay}
T {3 kohm floats the gates at 140 ghz} -470 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -10 0 0 {name=RD1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -80 -100 -80 -40 {lab=in}
N -80 20 -80 400 {lab=vss}
C {sg13g2_pr/rppd.sym} 640 250 0 0 {name=RD2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 120 640 220 {lab=shunt}
N 640 280 640 400 {lab=vss}
T {hold the line, both ports and s2 at 0 v} -330 -20 0 0 0.2 0.2 {}
N -1040 400 -820 400 {lab=vss}
N -820 400 -800 400 {lab=vss}
N -800 400 -620 400 {lab=vss}
N -620 400 -600 400 {lab=vss}
N -600 400 -80 400 {lab=vss}
N -80 400 280 400 {lab=vss}
N 280 400 320 400 {lab=vss}
N 320 400 480 400 {lab=vss}
N 480 400 640 400 {lab=vss}
