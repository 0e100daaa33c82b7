testmode compression: the gain stage from a 50 ohm source into rfout loaded as in the chain, tone stepped from -75 to -19 dBm in 4 dB steps, so the lowest level is linear even at ff_cold and the highest is past compression at ss_hot
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/gain_stage.spice
.include benches/host_ref.spice
.include benches/testmode/tone_frequency.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xrail iref vgh vgh vdd 0 gate_rail
xgain in rfout vcc 0 iref gain_stage
xdet rfout det vcc 0 iref det_en detector
xbuf det atest vcc 0 iref det_en test_buffer
cwout rfout 0 3f
rload rfout 0 50
ctester atest 0 20p
rtester atest 0 1meg
venable enable 0 dc {vdd}
renable enable det_en 1k

* available power in dBm (1 V = 1 dBm), held for dwell at each level
.param start=-75 step=4 dwell=1n
vpower power 0 pwl(0 {start}
+ {1 * dwell} {start + 0 * step} {1 * dwell + 10p} {start + 1 * step} {2 * dwell} {start + 1 * step} {2 * dwell + 10p} {start + 2 * step}
+ {3 * dwell} {start + 2 * step} {3 * dwell + 10p} {start + 3 * step} {4 * dwell} {start + 3 * step} {4 * dwell + 10p} {start + 4 * step}
+ {5 * dwell} {start + 4 * step} {5 * dwell + 10p} {start + 5 * step} {6 * dwell} {start + 5 * step} {6 * dwell + 10p} {start + 6 * step}
+ {7 * dwell} {start + 6 * step} {7 * dwell + 10p} {start + 7 * step} {8 * dwell} {start + 7 * step} {8 * dwell + 10p} {start + 8 * step}
+ {9 * dwell} {start + 8 * step} {9 * dwell + 10p} {start + 9 * step} {10 * dwell} {start + 9 * step} {10 * dwell + 10p} {start + 10 * step}
+ {11 * dwell} {start + 10 * step} {11 * dwell + 10p} {start + 11 * step} {12 * dwell} {start + 11 * step} {12 * dwell + 10p} {start + 12 * step}
+ {13 * dwell} {start + 12 * step} {13 * dwell + 10p} {start + 13 * step} {14 * dwell} {start + 13 * step} {14 * dwell + 10p} {start + 14 * step}
+ {15 * dwell} {start + 14 * step})
btone tone 0 v = 2 * sqrt(0.1 * pow(10, v(power) / 10)) * sin(2 * pi * tone_hz * time)
rsource tone in 50

* the integration of the transfer deck, on the default sparse solver: under KLU the five-cell stage's operating
* point failed at ss_hot, and the transient stopped at its first point
.option reltol=1e-3 method=trap trtol=1

.control
set num_threads=1
save v(rfout) v(power)
set wr_singlescale
set wr_vecnames
tran 0.1n 15n 0 $&tone_step
wrdata compression.dat v(power) v(rfout)
.endc
.end
