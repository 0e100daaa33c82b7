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

* read delay: the detector's level steps up and back by 300 mV, and atest settles into the tester's load
vstep det_step 0 pwl(0 1.1 2u 1.1 2.001u 1.4 22u 1.4 22.001u 1.1 42u 1.1)
xbuf_step det_step atest_step vcc 0 iref det_en test_buffer
ctester_step atest_step 0 20p
rtester_step atest_step 0 1meg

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
tran 10n 42u
meas tran settled_high find v(atest_step) at=21.9u
meas tran settled_low find v(atest_step) at=41.9u
let near_high = settled_high - 1e-4
let near_low = settled_low + 1e-4
meas tran up_at when v(atest_step)=$&near_high rise=1 td=2u
meas tran down_at when v(atest_step)=$&near_low fall=1 td=22u
let read_delay_up_us = (up_at - 2.001u) * 1e6
let read_delay_down_us = (down_at - 22.001u) * 1e6
let delays = vector(2)
let delays[0] = read_delay_up_us
let delays[1] = read_delay_down_us
let read_delay_us = vecmax(delays)
print read_delay_up_us read_delay_down_us read_delay_us
.endc
.end
