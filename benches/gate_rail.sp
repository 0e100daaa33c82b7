gate_rail loop gain at full load
.include ../spice/coil.spice
.include host_ref.spice

.param vdd=1.2 full_load=200u

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
xrail iref vgh sense vdd 0 gate_rail

* the loop opens at the sense line: vgh drives the divider through vprobe
vprobe vgh sense dc 0 ac 1
* full load: four times the drivers' mean current at a 100 MHz code rate
iload vgh 0 dc {full_load}

* a second rail powered by a 200 ns ramp of vdd shows the start-up, since its reference leg hangs on vgh
xhost_ramp iref_ramp 0 host_ref
vramp vdd_ramp 0 pwl(0 0 200n {vdd})
xrail_ramp iref_ramp vgh_ramp vgh_ramp vdd_ramp 0 gate_rail
iload_ramp vgh_ramp 0 dc {full_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vgh = v(vgh)
let headroom_mv = (v(vdd) - v(vgh)) * 1000
print vgh headroom_mv
ac dec 40 1e3 1e10
let loop = -v(vgh) / v(sense)
wrdata gate_rail.dat loop
tran 2n 3u
meas tran startup_vgh find v(vgh_ramp) at=3u
.endc
.end
