detector: 140 GHz tone on the rfout node from -20 to -5 dBm in 1 dB steps, test mode on
.include host_ref.spice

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

* tone at the rfout node: 50 ohm source and 50 ohm load, power in dBm from vpower (1 V = 1 dBm)
vpower power 0 pwl(0 -60 3n -60 3.02n -20 5.5n -20 5.52n -19 8n -19 8.02n -18 10.5n -18 10.52n -17 13n -17
+ 13.02n -16 15.5n -16 15.52n -15 18n -15 18.02n -14 20.5n -14 20.52n -13 23n -13 23.02n -12 25.5n -12 25.52n -11
+ 28n -11 28.02n -10 30.5n -10 30.52n -9 33n -9 33.02n -8 35.5n -8 35.52n -7 38n -7 38.02n -6 40.5n -6 40.52n -5 43n -5)
* open-circuit peak = 2 x sqrt(2 x 50 ohm x 1 mW x 10^(P/10))
btone tone 0 v = 2 * sqrt(0.1 * pow(10, v(power) / 10)) * sin(2 * pi * 140e9 * time)
rsource tone rfout 50
rload rfout 0 50

* the rectified level needs trtol=1: with ngspice's default of 7 the reading falls about 10% short
.option reltol=1e-3 method=trap trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 43n 0 0.5p
let power_dbm = vector(16) - 20
let vout = vector(16)
let k = 0
while k < 16
  let window_start = 5n + 2.5n * k
  let window_end = 5.5n + 2.5n * k
  meas tran reading avg v(det) from=$&window_start to=$&window_end
  let vout[k] = reading
  let k = k + 1
end
meas tran tone_off avg v(det) from=2n to=3n
print tone_off
setplot new
let power_dbm = tran1.power_dbm
let vout = tran1.vout
setscale power_dbm
wrdata detector.dat vout
.endc
.end
