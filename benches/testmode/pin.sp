testmode pin path: test buffer from the detector output to atest at DC, under the tester load
.include header.spice
.include cells.spice
.include benches/host_ref.spice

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
set wr_singlescale
set wr_vecnames
dc vdetector 0.6 1.6 0.01
wrdata pin.dat v(atest)
.endc
.end
