regulator: loop gain of the gain stage's rail at full load
.include ../spice/coil.spice
.include ../spice/gain_stage.spice
.include host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
* vcc rises from 0 V in the start-up transient; op and ac take its dc value
vsupply_hbt vcc 0 dc {vcc} pwl(0 0 200n {vcc})
xgate iref vgh vgh vdd 0 gate_rail

* the stage as in the chain: its four cells load the rail, and its rf ports see 50 ohm
xstage rfin rfout vcc 0 iref rail sense gain_stage_core
rsource rfin 0 50
rload rfout 0 50

* the loop opens at the sense line: the rail drives the divider and the reference resistor through vprobe
* the cascode bases sit on the same rail through resistors, so this is the stage's only loop
vprobe rail sense dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rail_v = v(rail)
let headroom_mv = (v(vcc) - v(rail)) * 1000
let vcc_current_ma = -1000 * i(vsupply_hbt)
print rail_v headroom_mv vcc_current_ma
ac dec 40 1e3 1e10
let loop_rail = -v(rail) / v(sense)
wrdata regulator.dat loop_rail

* start-up from a dead supply, fast and as a bench supply ramps it: the rail must come back to its operating point
tran 2n 6u
meas tran rail_start avg v(rail) from=5.5u to=6u
let fast_start_error_mv = 1000 * abs(rail_start - op1.rail_v)
let ramp_end = op1.vcc
alter @vsupply_hbt[pwl] = [ 0 0 1m $&ramp_end ]
tran 1u 1.2m
meas tran rail_slow avg v(rail) from=1.15m to=1.2m
let slow_start_error_mv = 1000 * abs(rail_slow - op1.rail_v)
let fast_start_error_mv = tran1.fast_start_error_mv
let start_error_mv = fast_start_error_mv + (slow_start_error_mv - fast_start_error_mv) * (slow_start_error_mv gt fast_start_error_mv)
print fast_start_error_mv slow_start_error_mv start_error_mv
.endc
.end
