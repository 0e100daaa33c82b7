gain_stage: stability and S-parameters of each cell, the stage, and the stage loaded as in the chain, 1 to 300 GHz
.include ../spice/coil.spice
.include ../spice/gain_stage.spice
.include host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xgate iref vgh vgh vdd 0 gate_rail

* each cell alone, all 5 on one rail through meters, so the rail carries its full load: ports 1 to 10
xrail iref rail rail vcas vcc 0 gain_rail
vmeter1 rail rail1 dc 0
xcell1 cell1_a cell1_c rail1 vcas 0 gain_stage_cell1
cblock1 cell1_a port1 10n
cblock2 cell1_c port2 10n
vmeter2 rail rail2 dc 0
xcell2 cell2_a cell2_c rail2 vcas 0 gain_stage_cell2
cblock3 cell2_a port3 10n
cblock4 cell2_c port4 10n
vmeter3 rail rail3 dc 0
xcell3 cell3_a cell3_c rail3 vcas 0 gain_stage_cell3
cblock5 cell3_a port5 10n
cblock6 cell3_c port6 10n
vmeter4 rail rail4 dc 0
xcell4 cell4_a cell4_c rail4 vcas 0 gain_stage_cell4
cblock7 cell4_a port7 10n
cblock8 cell4_c port8 10n
vmeter5 rail rail5 dc 0
vmeter5c vcc vcc5 dc 0
xcell5 cell5_a cell5_c rail5 vcas vcc5 0 gain_stage_cell5
cblock9 cell5_a port9 10n
cblock10 cell5_c port10 10n

* the stage alone, its rails brought out for the kick below: ports 11 and 12
xstage port11 port12 vcc 0 iref stage_rail stage_rail stage_cas gain_stage_core
ikick_rail 0 stage_rail dc 0 pulse(0 1m 1n 10p 10p 20p)
ikick_cas 0 stage_cas dc 0 pulse(0 1m 1n 10p 10p 20p)

* the stage loaded as in the chain, detector and test buffer off: ports 13 and 14
xloaded port13 port14 vcc 0 iref gain_stage
cwire_in port13 0 3f
cwire_out port14 0 3f
xdet port14 det vcc 0 iref det_en detector
xbuf det atest vcc 0 iref det_en test_buffer
ctester atest 0 20p
rtester atest 0 1meg
vtest test_off 0 dc 0
rtest test_off det_en 1k

* 50 ohm ports, each a 1 V source behind 50 ohm: s_ij = 2 v(port i) - (i = j) while port j drives
* ngspice's sp takes minutes a point with this many ports, so each port drives in an ac run of its own
vdrive1 drive1 0 dc 0 ac 0
rport1 drive1 port1 50
vdrive2 drive2 0 dc 0 ac 0
rport2 drive2 port2 50
vdrive3 drive3 0 dc 0 ac 0
rport3 drive3 port3 50
vdrive4 drive4 0 dc 0 ac 0
rport4 drive4 port4 50
vdrive5 drive5 0 dc 0 ac 0
rport5 drive5 port5 50
vdrive6 drive6 0 dc 0 ac 0
rport6 drive6 port6 50
vdrive7 drive7 0 dc 0 ac 0
rport7 drive7 port7 50
vdrive8 drive8 0 dc 0 ac 0
rport8 drive8 port8 50
vdrive9 drive9 0 dc 0 ac 0
rport9 drive9 port9 50
vdrive10 drive10 0 dc 0 ac 0
rport10 drive10 port10 50
vdrive11 drive11 0 dc 0 ac 0
rport11 drive11 port11 50
vdrive12 drive12 0 dc 0 ac 0
rport12 drive12 port12 50
vdrive13 drive13 0 dc 0 ac 0
rport13 drive13 port13 50
vdrive14 drive14 0 dc 0 ac 0
rport14 drive14 port14 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
* current into each cell's rail pin (and the last cell's vcc pin), and each device's vce and vcb (q1 the lower, q2 the cascode)
let cell1_current_ma = 1000 * i(vmeter1)
let cell1_vce1 = v(xcell1.xs.xcore.m)
let cell1_vcb1 = v(xcell1.xs.xcore.m) - v(xcell1.xs.b)
let cell1_vce2 = v(cell1_c) - v(xcell1.xs.xcore.m)
let cell1_vcb2 = v(cell1_c) - v(xcell1.xs.xcore.k)
let cell2_current_ma = 1000 * i(vmeter2)
let cell2_vce1 = v(xcell2.xs.xcore.m)
let cell2_vcb1 = v(xcell2.xs.xcore.m) - v(xcell2.xs.b)
let cell2_vce2 = v(cell2_c) - v(xcell2.xs.xcore.m)
let cell2_vcb2 = v(cell2_c) - v(xcell2.xs.xcore.k)
let cell3_current_ma = 1000 * i(vmeter3)
let cell3_vce1 = v(xcell3.xs.xcore.m)
let cell3_vcb1 = v(xcell3.xs.xcore.m) - v(xcell3.xs.b)
let cell3_vce2 = v(cell3_c) - v(xcell3.xs.xcore.m)
let cell3_vcb2 = v(cell3_c) - v(xcell3.xs.xcore.k)
let cell4_current_ma = 1000 * i(vmeter4)
let cell4_vce1 = v(xcell4.xs.xcore.m)
let cell4_vcb1 = v(xcell4.xs.xcore.m) - v(xcell4.xs.b)
let cell4_vce2 = v(cell4_c) - v(xcell4.xs.xcore.m)
let cell4_vcb2 = v(cell4_c) - v(xcell4.xs.xcore.k)
let cell5_current_ma = 1000 * (i(vmeter5) + i(vmeter5c))
let cell5_vce1 = v(xcell5.xs.xcore.m)
let cell5_vcb1 = v(xcell5.xs.xcore.m) - v(xcell5.xs.b)
let cell5_vce2 = v(cell5_c) - v(xcell5.xs.xcore.m)
let cell5_vcb2 = v(cell5_c) - v(xcell5.xs.xcore.k)
let rail_v = v(rail)
let vcas_v = v(vcas)
print cell1_current_ma cell2_current_ma cell3_current_ma cell4_current_ma cell5_current_ma
print cell1_vce1 cell1_vcb1 cell1_vce2 cell1_vcb2
print cell2_vce1 cell2_vcb1 cell2_vce2 cell2_vcb2
print cell3_vce1 cell3_vcb1 cell3_vce2 cell3_vcb2
print cell4_vce1 cell4_vcb1 cell4_vce2 cell4_vcb2
print cell5_vce1 cell5_vcb1 cell5_vce2 cell5_vcb2
print rail_v vcas_v
alter vdrive1 acmag = 1
ac lin 300 1e9 300e9
let s_1_1 = 2 * v(port1) - 1
let s_2_1 = 2 * v(port2)
wrdata gain_stage.dat s_1_1 s_2_1
alter vdrive1 acmag = 0
alter vdrive2 acmag = 1
ac lin 300 1e9 300e9
let s_2_2 = 2 * v(port2) - 1
let s_1_2 = 2 * v(port1)
wrdata gain_stage.dat s_2_2 s_1_2
alter vdrive2 acmag = 0
alter vdrive3 acmag = 1
ac lin 300 1e9 300e9
let s_3_3 = 2 * v(port3) - 1
let s_4_3 = 2 * v(port4)
wrdata gain_stage.dat s_3_3 s_4_3
alter vdrive3 acmag = 0
alter vdrive4 acmag = 1
ac lin 300 1e9 300e9
let s_4_4 = 2 * v(port4) - 1
let s_3_4 = 2 * v(port3)
wrdata gain_stage.dat s_4_4 s_3_4
alter vdrive4 acmag = 0
alter vdrive5 acmag = 1
ac lin 300 1e9 300e9
let s_5_5 = 2 * v(port5) - 1
let s_6_5 = 2 * v(port6)
wrdata gain_stage.dat s_5_5 s_6_5
alter vdrive5 acmag = 0
alter vdrive6 acmag = 1
ac lin 300 1e9 300e9
let s_6_6 = 2 * v(port6) - 1
let s_5_6 = 2 * v(port5)
wrdata gain_stage.dat s_6_6 s_5_6
alter vdrive6 acmag = 0
alter vdrive7 acmag = 1
ac lin 300 1e9 300e9
let s_7_7 = 2 * v(port7) - 1
let s_8_7 = 2 * v(port8)
wrdata gain_stage.dat s_7_7 s_8_7
alter vdrive7 acmag = 0
alter vdrive8 acmag = 1
ac lin 300 1e9 300e9
let s_8_8 = 2 * v(port8) - 1
let s_7_8 = 2 * v(port7)
wrdata gain_stage.dat s_8_8 s_7_8
alter vdrive8 acmag = 0
alter vdrive9 acmag = 1
ac lin 300 1e9 300e9
let s_9_9 = 2 * v(port9) - 1
let s_10_9 = 2 * v(port10)
wrdata gain_stage.dat s_9_9 s_10_9
alter vdrive9 acmag = 0
alter vdrive10 acmag = 1
ac lin 300 1e9 300e9
let s_10_10 = 2 * v(port10) - 1
let s_9_10 = 2 * v(port9)
wrdata gain_stage.dat s_10_10 s_9_10
alter vdrive10 acmag = 0
alter vdrive11 acmag = 1
ac lin 300 1e9 300e9
let s_11_11 = 2 * v(port11) - 1
let s_12_11 = 2 * v(port12)
wrdata gain_stage.dat s_11_11 s_12_11
alter vdrive11 acmag = 0
alter vdrive12 acmag = 1
ac lin 300 1e9 300e9
let s_12_12 = 2 * v(port12) - 1
let s_11_12 = 2 * v(port11)
wrdata gain_stage.dat s_12_12 s_11_12
alter vdrive12 acmag = 0
alter vdrive13 acmag = 1
ac lin 300 1e9 300e9
let s_13_13 = 2 * v(port13) - 1
let s_14_13 = 2 * v(port14)
wrdata gain_stage.dat s_13_13 s_14_13
alter vdrive13 acmag = 0
alter vdrive14 acmag = 1
ac lin 300 1e9 300e9
let s_14_14 = 2 * v(port14) - 1
let s_13_14 = 2 * v(port13)
wrdata gain_stage.dat s_14_14 s_13_14
alter vdrive14 acmag = 0
* kick: 1 mA for 20 ps into the stage's rail and cascode-base rail; every loop of the stage must ring down
tran 1p 8n 0 1p
meas tran out_early_max max v(port12) from=1n to=3n
meas tran out_early_min min v(port12) from=1n to=3n
meas tran out_late_max max v(port12) from=6n to=8n
meas tran out_late_min min v(port12) from=6n to=8n
meas tran rail_late_max max v(stage_rail) from=6n to=8n
meas tran rail_late_min min v(stage_rail) from=6n to=8n
let kick_ratio = (out_late_max - out_late_min) / (out_early_max - out_early_min)
let rail_ring_mv = 1000 * (rail_late_max - rail_late_min)
print kick_ratio rail_ring_mv

* the stage alone with coils of Q = 1000, for what its coils cost
alterparam coil_q = 1000
reset
alter vdrive11 acmag = 1
ac lin 1 140e9 140e9
let s_12_11 = 2 * v(port12)
wrdata gain_stage_lossless.dat s_12_11
.endc
.end
