testmode transfer: detector output against the power delivered at the rfout node, tone off first
.include header.spice
.include cells.spice
.include benches/host_ref.spice
.include benches/testmode/tone_frequency.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xrail iref vgh vgh vdd 0 gate_rail
xdet rfout det vcc 0 iref det_en detector
xbuf det atest vcc 0 iref det_en test_buffer
ctester atest 0 20p
rtester atest 0 1meg
venable enable 0 dc {vdd}
renable enable det_en 1k

* -36 to 0 dBm in 3 dB steps after 3 ns of tone off
vpower power 0 pwl(0 -90 3n -90 3.02n -36 5.5n -36 5.52n -33 8n -33 8.02n -30 10.5n -30 10.52n -27 13n -27
+ 13.02n -24 15.5n -24 15.52n -21 18n -21 18.02n -18 20.5n -18 20.52n -15 23n -15 23.02n -12 25.5n -12 25.52n -9
+ 28n -9 28.02n -6 30.5n -6 30.52n -3 33n -3 33.02n 0 35.5n 0)
btone tone 0 v = 2 * sqrt(0.1 * pow(10, v(power) / 10)) * sin(2 * pi * tone_hz * time)
rsource tone rfout 50
rload rfout 0 50

* the same integration as the sequence deck, where ngspice holds trtol at 1 beside its XSPICE devices,
* so that both decks rectify the tone alike
* KLU takes about a quarter less time a step here than the default sparse solver, with the same readings; the
* operating-point decks keep the default, under which gmin stepping needs a quarter of the iterations
.option reltol=1e-3 method=trap trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps held at tone_step, where the prewarped tone is answered as at 140 GHz
tran 1p 35.5n 0 $&tone_step
* power delivered to the 50 ohm load at rfout, as the chain's S21 gives it, from the node's own rms
let power_dbm = vector(13)
let vout = vector(13)
let k = 0
while k < 13
  let window_start = 5n + 2.5n * k
  let window_end = 5.5n + 2.5n * k
  meas tran reading avg v(det) from=$&window_start to=$&window_end
  meas tran node_rms rms v(rfout) from=$&window_start to=$&window_end
  let vout[k] = reading
  let power_dbm[k] = 10 * log10(node_rms * node_rms / 50 / 1e-3)
  let k = k + 1
end
meas tran tone_off avg v(det) from=2n to=3n
setplot new
let power_dbm = tran1.power_dbm
let vout = tran1.vout
let tone_off = vector(13) * 0 + tran1.tone_off
setscale power_dbm
wrdata transfer.dat vout tone_off
.endc
.end
