regulator: loop gains, supply steps and start-up of the gain stage's rail and cascode supply at full load
.include ../spice/coil.spice
.include ../spice/gain_stage.spice
.include host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
* vcc rises from 0 V in the start-up transients, and op and ac take its dc value
vsupply_hbt vcc 0 dc {vcc} pwl(0 0 200n {vcc})
xgate iref vgh vgh vdd 0 gate_rail

* the stage as in the chain: its five cells load both supplies, and its rf ports see 50 ohm
xstage rfin rfout vcc 0 iref rail sense vcas gain_stage_core
vrf drive 0 dc 0 ac 0
rsource drive rfin 50
rload rfout 0 50

* the rail's loop opens at the sense line, which carries the divider and the reference resistor
* the cascode supply's loop opens at the block's own probe, between vcas and its sense resistor
vprobe rail sense dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set dc_plot = $curplot
let rail_v = v(rail)
let vcas_v = v(vcas)
let headroom_mv = (v(vcc) - v(rail)) * 1000
let vcc_current_ma = -1000 * i(vsupply_hbt)
let pass_margin_mv = 1000 * (@n.xstage.xrail.xmpass.nsg13_hv_pmos[vds] - @n.xstage.xrail.xmpass.nsg13_hv_pmos[vdss])
* the shunt hands its current on to the rail, so the cascode supply's own draw is the rest
let cascode_draw = @n.xstage.xrail.xmpf.nsg13_hv_pmos[ids] + @n.xstage.xrail.xmct.nsg13_hv_pmos[ids] - @n.xstage.xrail.xmsh.nsg13_hv_pmos[ids]
let vcas_power_mw = 1000 * v(vcc) * cascode_draw
print rail_v vcas_v headroom_mv vcc_current_ma pass_margin_mv vcas_power_mw
let vcc_step = v(vcc) + 0.06 - 0.12 * (v(vcc) ge 1.49)
set vcc_step = "$&vcc_step"
set vcc_dc = "$&v(vcc)"

ac dec 40 10 1e10
let loop_rail = -v(rail) / v(sense)
set rail_plot = $curplot
alter vprobe acmag = 0
alter @v.xstage.xrail.vprobe[acmag] = 1
ac dec 40 10 1e10
let loop_vcas = -v(vcas) / v(xstage.xrail.cs)
let loop_rail = {$rail_plot}.loop_rail
wrdata regulator.dat loop_rail loop_vcas
alter @v.xstage.xrail.vprobe[acmag] = 0

* the stage's gain at 140 GHz before and after vcc steps by 60 mV toward the middle of its range
alter vrf acmag = 1
ac lin 1 140e9 140e9
let gain_nominal_db = db(2 * v(rfout))
set nominal_plot = $curplot
alter vsupply_hbt dc = $vcc_step
op
let rail_step_mv = 1000 * abs(v(rail) - {$dc_plot}.rail_v)
let vcas_step_mv = 1000 * abs(v(vcas) - {$dc_plot}.vcas_v)
print rail_step_mv vcas_step_mv
ac lin 1 140e9 140e9
let stage_step_db = abs(db(2 * v(rfout)) - {$nominal_plot}.gain_nominal_db)
print stage_step_db
alter vrf acmag = 0

* start-up from a dead supply, fast and as a bench supply ramps it
* the transient's initial point takes the source's dc value, so that goes to 0 V first
save rail vcas
alter vsupply_hbt dc = 0
tran 2n 6u
set fast_plot = $curplot
meas tran rail_fast avg v(rail) from=5.5u to=6u
meas tran vcas_fast avg v(vcas) from=5.5u to=6u
alter @vsupply_hbt[pwl] = [ 0 0 1m $vcc_dc ]
tran 1u 1.2m
meas tran rail_slow avg v(rail) from=1.15m to=1.2m
meas tran vcas_slow avg v(vcas) from=1.15m to=1.2m

* each error is its own vector, so a failed measure leaves start_error_mv undefined
let rail_fast_error = abs({$fast_plot}.rail_fast - {$dc_plot}.rail_v)
let vcas_fast_error = abs({$fast_plot}.vcas_fast - {$dc_plot}.vcas_v)
let rail_slow_error = abs(rail_slow - {$dc_plot}.rail_v)
let vcas_slow_error = abs(vcas_slow - {$dc_plot}.vcas_v)
let fast_error = 0.5 * (rail_fast_error + vcas_fast_error + abs(rail_fast_error - vcas_fast_error))
let slow_error = 0.5 * (rail_slow_error + vcas_slow_error + abs(rail_slow_error - vcas_slow_error))
let start_error_mv = 500 * (fast_error + slow_error + abs(fast_error - slow_error))
print start_error_mv
.endc
.end
