test_buffer: the pin path at dc under the tester load, its copy current and gain over the detector's range
.include host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xrail iref vgh vgh vdd 0 gate_rail
vdetector det 0 dc 1
xbuf det atest vcc 0 iref det_en test_buffer
ctester atest 0 20p
rtester atest 0 1meg
venable enable 0 dc {vdd}
renable enable det_en 1k

.control
set num_threads=1
dc vdetector 0.95 1.6 0.01
let copy_ua = -i(vsupply_hbt) * 1e6 - v(atest)
let pin_gain = deriv(v(atest))
meas dc copy_low_ua find copy_ua at=1.0
meas dc copy_high_ua find copy_ua at=1.55
meas dc pin_gain_min min pin_gain from=1.0 to=1.55
let copy_droop_pct = 100 * (1 - copy_low_ua / copy_high_ua)
print copy_low_ua copy_high_ua copy_droop_pct pin_gain_min
.endc
.end
