gain_stage: stability and S-parameters of one cell, the stage, and the stage with the detector, 1 to 300 GHz
.include ../spice/coil.spice
.include ../spice/gain_stage.spice
.include host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xrail iref vgh vgh vdd 0 gate_rail

* one cell alone: ports 1 and 2
xcell cell_in cell_out vcc 0 iref gain_cell
vport1 cell_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 cell_out 0 dc 0 ac 0 portnum 2 z0 50

* the stage alone: ports 3 and 4
xstage stage_in stage_out vcc 0 iref gain_stage
vport3 stage_in 0 dc 0 ac 0 portnum 3 z0 50
vport4 stage_out 0 dc 0 ac 0 portnum 4 z0 50

* the stage loaded as in the chain, detector and test buffer off: ports 5 and 6
xloaded loaded_in loaded_out vcc 0 iref gain_stage
cwire loaded_out 0 3f
xdet loaded_out det vcc 0 iref det_en detector
xbuf det atest vcc 0 iref det_en test_buffer
ctester atest 0 20p
rtester atest 0 1meg
vtest test_off 0 dc 0
rtest test_off det_en 1k
vport5 loaded_in 0 dc 0 ac 0 portnum 5 z0 50
vport6 loaded_out 0 dc 0 ac 0 portnum 6 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vce_lower = v(xcell.m)
let cell_current_ma = -1000 * i(vsupply_hbt) / 3
print vce_lower
sp lin 300 1e9 300e9
wrdata gain_stage.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5 s_6_5 s_5_6 s_6_6
.endc
.end
