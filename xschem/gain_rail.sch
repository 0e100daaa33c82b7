v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_rail: rail and vcas for the gain stage, each a ratio of rppd resistors times iref} -800 -900 0 0 0.3 0.3 {}
C {iopin.sym} -800 300 0 1 {name=p1 lab=vbn}
C {iopin.sym} 1900 -450 0 0 {name=p2 lab=rail}
C {iopin.sym} -800 -300 0 1 {name=p3 lab=sense}
C {iopin.sym} 3000 -520 0 0 {name=p4 lab=vcas}
C {iopin.sym} -800 -700 0 1 {name=p5 lab=vcc}
C {iopin.sym} -800 500 0 1 {name=p6 lab=vss}

T {bias} -660 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -620 0 0 {name=MP0 l=2u w=20u ng=4 m=10 model=sg13_hv_pmos spiceprefix=X}
T {ten units: low vdss for every copy on p0} -560 -610 0 0 0.2 0.2 {}
N -580 -650 -580 -700 {lab=vcc}
N -580 -620 -580 -650 {lab=vcc}
N -580 -590 -580 -560 {lab=p0}
N -580 -560 -640 -560 {lab=p0}
N -640 -560 -640 -620 {lab=p0}
N -640 -620 -620 -620 {lab=p0}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=MN0 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit of iref, 25 uA} -560 320 0 0 0.2 0.2 {}
N -580 -560 -580 0 {lab=p0}
N -580 0 -580 270 {lab=p0}
C {lab_wire.sym} -580 0 0 0 {name=l1 lab=p0}
N -800 300 -620 300 {lab=vbn}
N -580 330 -580 500 {lab=vss}
N -580 300 -580 330 {lab=vss}

T {reference and sense divider} -440 -820 0 0 0.25 0.25 {}
N -800 -300 -400 -300 {lab=sense}
N -400 -300 -160 -300 {lab=sense}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=RS1 w=1u l=258u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {67 kohm} -380 -210 0 0 0.2 0.2 {}
N -400 -300 -400 -230 {lab=sense}
C {sg13g2_pr/rppd.sym} -400 40 0 0 {name=RS2 w=1u l=126u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {33 kohm: fb at 0.328 of the rail, near 0.42 V} -380 30 0 0 0.2 0.2 {}
N -400 -170 -400 -80 {lab=fb}
N -400 -80 -400 10 {lab=fb}
C {lab_wire.sym} -400 -80 0 0 {name=l2 lab=fb}
N -400 70 -400 500 {lab=vss}
C {sg13g2_pr/rppd.sym} -160 -200 0 0 {name=RA w=4u l=63.82u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {4.4 kohm: the loop holds vref at fb, so rail = 2 iref x ra / 0.672} -140 -210 0 0 0.2 0.2 {}
N -160 -300 -160 -230 {lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 200 0 0 {name=MNR l=2u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
T {eight units, 200 uA: their mismatch adds little to the host's} -140 220 0 0 0.2 0.2 {}
N -160 -170 -160 0 {lab=vref}
N -160 0 -160 170 {lab=vref}
C {lab_wire.sym} -160 0 0 0 {name=l3 lab=vref}
N -200 200 -220 200 {lab=vbn}
C {lab_pin.sym} -220 200 0 0 {name=l4 lab=vbn}
N -160 230 -160 500 {lab=vss}
N -160 200 -160 230 {lab=vss}

T {error amplifier: symmetric ota, a high rail lifts vref above fb and pg follows} 260 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -620 0 0 {name=MPT l=2u w=20u ng=4 m=4 model=sg13_hv_pmos spiceprefix=X}
T {10 uA tail} 640 -610 0 0 0.2 0.2 {}
N 620 -650 620 -700 {lab=vcc}
N 620 -620 620 -650 {lab=vcc}
N 580 -620 560 -620 {lab=p0}
C {lab_pin.sym} 560 -620 0 0 {name=l5 lab=p0}
N 620 -590 620 -440 {lab=tail}
N 500 -440 560 -440 {lab=tail}
N 560 -440 620 -440 {lab=tail}
N 620 -440 740 -440 {lab=tail}
C {lab_wire.sym} 560 -440 0 0 {name=l6 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -380 0 0 {name=MPA l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -380 0 1 {name=MPB l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, so the tail keeps 0.14 V at ss_cold} 800 -400 0 0 0.2 0.2 {}
N 500 -440 500 -410 {lab=tail}
N 740 -440 740 -410 {lab=tail}
N 500 -380 530 -380 {lab=vcc}
C {lab_pin.sym} 530 -380 0 0 {name=l7 lab=vcc}
N 740 -380 710 -380 {lab=vcc}
C {lab_pin.sym} 710 -380 0 1 {name=l8 lab=vcc}
N 460 -380 440 -380 {lab=fb}
C {lab_pin.sym} 440 -380 0 0 {name=l9 lab=fb}
N 780 -380 800 -380 {lab=vref}
C {lab_pin.sym} 800 -380 0 1 {name=l10 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MCA l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MNA l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 1 {name=MC3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 1 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide-swing mirrors, lower drains near 0.25 V} -60 150 0 0 0.2 0.2 {}
N 500 -350 500 -200 {lab=da}
N 500 -200 500 -130 {lab=da}
N 500 -200 420 -200 {lab=da}
N 420 -200 420 -40 {lab=da}
N 420 -40 420 100 {lab=da}
N 360 100 420 100 {lab=da}
N 420 100 460 100 {lab=da}
C {lab_wire.sym} 420 -40 0 0 {name=l11 lab=da}
N 500 -70 500 0 {lab=na}
N 500 0 500 70 {lab=na}
C {lab_wire.sym} 500 0 0 0 {name=l12 lab=na}
N 320 -70 320 0 {lab=n3}
N 320 0 320 70 {lab=n3}
C {lab_wire.sym} 320 0 0 0 {name=l13 lab=n3}
N 360 -100 410 -100 {lab=vbn}
N 410 -100 460 -100 {lab=vbn}
C {lab_pin.sym} 410 -100 1 0 {name=l14 lab=vbn}
N 500 -100 530 -100 {lab=vss}
C {lab_pin.sym} 530 -100 0 0 {name=l15 lab=vss}
N 320 -100 290 -100 {lab=vss}
C {lab_pin.sym} 290 -100 0 1 {name=l16 lab=vss}
N 500 100 500 130 {lab=vss}
N 320 100 320 130 {lab=vss}
N 500 130 500 500 {lab=vss}
N 320 130 320 500 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -620 0 1 {name=MP3 l=2u w=20u ng=4 m=2 model=sg13_hv_pmos spiceprefix=X}
T {5 uA diode} 120 -610 0 0 0.2 0.2 {}
N 320 -650 320 -700 {lab=vcc}
N 320 -620 320 -650 {lab=vcc}
N 320 -590 320 -560 {lab=m3}
N 320 -560 320 -300 {lab=m3}
N 320 -300 320 -130 {lab=m3}
N 320 -560 380 -560 {lab=m3}
N 380 -560 380 -620 {lab=m3}
N 380 -620 360 -620 {lab=m3}
C {lab_wire.sym} 320 -300 0 0 {name=l17 lab=m3}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 1 {name=MCB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascodes on vbn: a vcc step leaves the mirror currents alone} 960 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 100 0 1 {name=MNB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MC l=2u w=20u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M2 l=2u w=20u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
T {two units into pg} 960 110 0 0 0.2 0.2 {}
N 740 -350 740 -200 {lab=db}
N 740 -200 740 -130 {lab=db}
N 740 -200 820 -200 {lab=db}
N 820 -200 820 -40 {lab=db}
N 820 -40 820 100 {lab=db}
N 780 100 820 100 {lab=db}
N 820 100 880 100 {lab=db}
C {lab_wire.sym} 820 -40 0 0 {name=l18 lab=db}
N 740 -70 740 0 {lab=nb}
N 740 0 740 70 {lab=nb}
C {lab_wire.sym} 740 0 0 0 {name=l19 lab=nb}
N 920 -70 920 0 {lab=n2}
N 920 0 920 70 {lab=n2}
C {lab_wire.sym} 920 0 0 0 {name=l20 lab=n2}
N 780 -100 830 -100 {lab=vbn}
N 830 -100 880 -100 {lab=vbn}
C {lab_pin.sym} 830 -100 1 0 {name=l21 lab=vbn}
N 740 -100 710 -100 {lab=vss}
C {lab_pin.sym} 710 -100 0 1 {name=l22 lab=vss}
N 920 -100 950 -100 {lab=vss}
C {lab_pin.sym} 950 -100 0 0 {name=l23 lab=vss}
N 740 100 740 130 {lab=vss}
N 920 100 920 130 {lab=vss}
N 740 130 740 500 {lab=vss}
N 920 130 920 500 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -620 0 0 {name=MPL l=2u w=20u ng=4 m=4 model=sg13_hv_pmos spiceprefix=X}
T {two of mp3} 1040 -610 0 0 0.2 0.2 {}
N 1020 -650 1020 -700 {lab=vcc}
N 1020 -620 1020 -650 {lab=vcc}
N 980 -620 960 -620 {lab=m3}
C {lab_pin.sym} 960 -620 0 0 {name=l24 lab=m3}
N 920 -130 920 -300 {lab=pg}
N 920 -300 1020 -300 {lab=pg}
N 1020 -590 1020 -300 {lab=pg}
N 1020 -300 1100 -300 {lab=pg}
N 1100 -300 1200 -300 {lab=pg}
C {lab_wire.sym} 1100 -300 0 0 {name=l25 lab=pg}

T {pass device: its gate capacitance is the dominant pole} 1240 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -620 0 0 {name=MPASS l=0.4u w=100u ng=10 m=150 model=sg13_hv_pmos spiceprefix=X}
T {15 mm: vds - vdss above 25 mV at ss_hot in every sample, with 225 mV across it} 1340 -610 0 0 0.2 0.2 {}
N 1320 -650 1320 -700 {lab=vcc}
N 1320 -620 1320 -650 {lab=vcc}
N 1200 -300 1200 -620 {lab=pg}
N 1200 -620 1280 -620 {lab=pg}
N 1320 -590 1320 -450 {lab=rail}
N 1320 -450 1420 -450 {lab=rail}
N 1420 -450 1900 -450 {lab=rail}

T {start-up: with the rail at 0 V both inputs sit at 0 V} 1440 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -550 0 0 {name=RST w=0.5u l=184u b=1 m=1 model=rhigh body=vss spiceprefix=X}
T {about 1 Mohm, 1.4 uA} 1520 -560 0 0 0.2 0.2 {}
N 1500 -580 1500 -700 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -170 0 0 {name=MSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds st low once the rail passes its threshold} 1520 -150 0 0 0.2 0.2 {}
N 1500 -520 1500 -250 {lab=st}
N 1500 -250 1500 -200 {lab=st}
N 1420 -450 1420 -170 {lab=rail}
N 1420 -170 1460 -170 {lab=rail}
N 1500 -140 1500 500 {lab=vss}
N 1500 -170 1500 -140 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -150 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pg down while the rail is low} 1000 -40 0 0 0.2 0.2 {}
N 1200 -180 1200 -300 {lab=pg}
N 1500 -250 1300 -250 {lab=st}
N 1300 -250 1140 -250 {lab=st}
N 1140 -250 1140 -150 {lab=st}
N 1140 -150 1160 -150 {lab=st}
C {lab_wire.sym} 1300 -250 0 0 {name=l26 lab=st}
N 1200 -120 1200 500 {lab=vss}
N 1200 -150 1200 -120 {lab=vss}

T {cascode supply: a shunt regulator that returns its spare current to the rail} 2140 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -620 0 0 {name=MCT l=2u w=20u ng=4 m=2 model=sg13_hv_pmos spiceprefix=X}
T {5 uA tail, for a crossover below the pole at vcas} 2340 -610 0 0 0.2 0.2 {}
N 2320 -650 2320 -700 {lab=vcc}
N 2320 -620 2320 -650 {lab=vcc}
N 2280 -620 2260 -620 {lab=p0}
C {lab_pin.sym} 2260 -620 0 0 {name=l27 lab=p0}
N 2320 -590 2320 -440 {lab=ctail}
N 2200 -440 2320 -440 {lab=ctail}
N 2320 -440 2380 -440 {lab=ctail}
N 2380 -440 2440 -440 {lab=ctail}
C {lab_wire.sym} 2380 -440 0 0 {name=l28 lab=ctail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -380 0 0 {name=MC1 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -380 0 1 {name=MC2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair at fb, as in the rail's amplifier} 2120 -280 0 0 0.2 0.2 {}
N 2200 -440 2200 -410 {lab=ctail}
N 2440 -440 2440 -410 {lab=ctail}
N 2200 -380 2230 -380 {lab=vcc}
C {lab_pin.sym} 2230 -380 0 0 {name=l29 lab=vcc}
N 2440 -380 2410 -380 {lab=vcc}
C {lab_pin.sym} 2410 -380 0 1 {name=l30 lab=vcc}
N 2160 -380 2140 -380 {lab=xc}
C {lab_pin.sym} 2140 -380 0 0 {name=l31 lab=xc}
N 2480 -380 2500 -380 {lab=fb}
C {lab_pin.sym} 2500 -380 0 1 {name=l32 lab=fb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 100 0 1 {name=MNC1 l=3u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 100 0 0 {name=MNC2 l=3u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {l = 3 um for gain} 2480 110 0 0 0.2 0.2 {}
N 2200 -350 2200 -100 {lab=ca}
N 2200 -100 2200 70 {lab=ca}
N 2440 -350 2440 0 {lab=cb}
N 2440 0 2440 70 {lab=cb}
N 2440 0 2380 0 {lab=cb}
N 2380 0 2320 0 {lab=cb}
N 2320 0 2320 100 {lab=cb}
N 2240 100 2320 100 {lab=cb}
N 2320 100 2400 100 {lab=cb}
C {lab_wire.sym} 2380 0 0 0 {name=l33 lab=cb}
N 2200 100 2200 130 {lab=vss}
N 2440 100 2440 130 {lab=vss}
N 2200 130 2200 500 {lab=vss}
N 2440 130 2440 500 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -620 0 0 {name=MPF l=0.5u w=600u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak-inversion feed, 200 uA at ss_hot with 50 mV across} 2740 -610 0 0 0.2 0.2 {}
N 2720 -650 2720 -700 {lab=vcc}
N 2720 -620 2720 -650 {lab=vcc}
N 2680 -620 2660 -620 {lab=p0}
C {lab_pin.sym} 2660 -620 0 0 {name=l34 lab=p0}
N 2720 -590 2720 -520 {lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2600 -450 0 0 {name=CM w=30u l=30u m=2 model=cap_cmim spiceprefix=X}
T {2.7 pF miller cap} 2460 -520 0 0 0.2 0.2 {}
N 2600 -480 2600 -520 {lab=vcas}
N 2600 -520 2720 -520 {lab=vcas}
N 2720 -520 2850 -520 {lab=vcas}
N 2850 -520 3000 -520 {lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=MSH l=0.4u w=100u ng=10 m=6 model=sg13_hv_pmos spiceprefix=X}
T {returns the spare feed to the rail, weak inversion at 95 mV} 2560 -160 0 0 0.2 0.2 {}
N 2720 -330 2720 -520 {lab=vcas}
N 2720 -300 2720 -330 {lab=vcas}
N 2600 -420 2600 -300 {lab=ca}
N 2600 -300 2600 -100 {lab=ca}
N 2600 -100 2400 -100 {lab=ca}
N 2400 -100 2200 -100 {lab=ca}
N 2600 -300 2680 -300 {lab=ca}
C {lab_wire.sym} 2400 -100 0 0 {name=l35 lab=ca}
N 2720 -270 2720 -200 {lab=rail}
C {lab_pin.sym} 2720 -200 1 0 {name=l36 lab=rail}
C {vsource.sym} 2850 -420 0 0 {name=Vprobe value="dc 0 ac 0"}
T {loop probe, 0 V: the regulator bench injects here} 2880 -430 0 0 0.2 0.2 {}
N 2850 -520 2850 -450 {lab=vcas}
C {sg13g2_pr/rppd.sym} 2850 -250 0 0 {name=RC w=1u l=78.74u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {19.8 kohm: vcas = fb + iref / 2 x rc} 2870 -260 0 0 0.2 0.2 {}
N 2850 -390 2850 -340 {lab=cs}
N 2850 -340 2850 -280 {lab=cs}
N 2850 -340 3060 -340 {lab=cs}
N 3060 -340 3060 -280 {lab=cs}
C {sg13g2_pr/cap_cmim.sym} 3060 -250 0 0 {name=CFF w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
N 3060 -220 3060 0 {lab=xc}
N 2850 0 3060 0 {lab=xc}
T {1 pF across rc cancels the pole of rc with the gate of the pair} 3080 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 2850 -340 0 0 {name=l37 lab=cs}
C {sg13g2_pr/sg13_hv_nmos.sym} 2830 200 0 0 {name=MNC l=2u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
T {two units, 50 uA} 2870 220 0 0 0.2 0.2 {}
N 2850 -220 2850 0 {lab=xc}
N 2850 0 2850 170 {lab=xc}
C {lab_wire.sym} 2850 0 0 0 {name=l38 lab=xc}
N 2810 200 2790 200 {lab=vbn}
C {lab_pin.sym} 2790 200 0 0 {name=l39 lab=vbn}
N 2850 230 2850 500 {lab=vss}
N 2850 200 2850 230 {lab=vss}
N -800 -700 -580 -700 {lab=vcc}
N -580 -700 320 -700 {lab=vcc}
N 320 -700 620 -700 {lab=vcc}
N 620 -700 1020 -700 {lab=vcc}
N 1020 -700 1320 -700 {lab=vcc}
N 1320 -700 1500 -700 {lab=vcc}
N 1500 -700 2320 -700 {lab=vcc}
N 2320 -700 2720 -700 {lab=vcc}
N -800 500 -580 500 {lab=vss}
N -580 500 -400 500 {lab=vss}
N -400 500 -160 500 {lab=vss}
N -160 500 320 500 {lab=vss}
N 320 500 500 500 {lab=vss}
N 500 500 740 500 {lab=vss}
N 740 500 920 500 {lab=vss}
N 920 500 1200 500 {lab=vss}
N 1200 500 1500 500 {lab=vss}
N 1500 500 2200 500 {lab=vss}
N 2200 500 2440 500 {lab=vss}
N 2440 500 2850 500 {lab=vss}
