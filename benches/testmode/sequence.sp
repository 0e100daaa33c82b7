testmode sequence: the quick test run by the sequencer at a 250 MHz tester clock, the tone at the level that the tone steps chose
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include spice/rf_chain.spice
.include phase_shifter.spice
.include benches/host_ref.spice
.include tone_level.spice
.include benches/testmode/tone_frequency.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout code0 code1 code2 code3 code4 code5 test_en test_full tck rst_n atest test_done iref vdd vcc 0
+ phase_shifter
ctester atest 0 20p
rtester atest 0 1meg
rload rfout 0 50

* test_en high and the detector biased from the operating point on, as after a long wait in test mode:
* the sequencer's outputs are low at the operating point, so det_en is set there, and the detector then
* settles within 3 ns of the start, against 40 ns from a rise of test_en inside the run
* reset, tone-off reading from 3 to 4 ns, tone on at 4 ns, tck edges every 4 ns from 5 ns
.ic v(xdut.det_en)={vdd}
.param period=4n first_edge=5n
.csparam period = {period}
.csparam first_edge = {first_edge}
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
vtest test_en 0 dc {vdd}
vfull test_full 0 dc 0
vtck tck 0 pulse(0 {vdd} {first_edge - 25p} 50p 50p {period / 2 - 50p} {period})
* code pins low, so that the switches keep their operating-point state up to the first tck edge
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0

* tone_dbm available from 50 ohm, from tone_level.spice
.csparam tone_level = {tone_dbm}
venvelope envelope 0 pwl(0 0 4n 0 4.05n 1)
btone tone 0 v = v(envelope) * 2 * sqrt(0.1 * pow(10, tone_dbm / 10)) * sin(2 * pi * tone_hz * time)
rsource tone rfin 50

* ngspice holds trtol at 1 beside XSPICE devices, so a 140 GHz tone at reltol=1e-4 with gear takes hours:
* the tone's decks run at reltol=1e-3 with trapezoidal steps and trtol=1, held at tone_step, where the
* prewarped tone is answered as at 140 GHz
.option reltol=1e-3 method=trap trtol=1

.control
set num_threads=1
* keep only what the figures read: the whole chain over the tone's steps fills a gigabyte otherwise
save v(xdut.xchain.ndet) v(test_done)
set wr_singlescale
set wr_vecnames
let stop_time = first_edge + 8 * period
tran 0.1n $&stop_time 0 $&tone_step
meas tran tone_off avg v(xdut.xchain.ndet) from=3n to=4n

* each code read over the last 1 ns of its cycle, its two halves apart, ending 100 ps before the next edge
let reading = vector(8)
let early = vector(8)
let k = 0
while k < 8
  let window_end = first_edge + (k + 1) * period - 100p
  let window_middle = window_end - 0.5n
  let window_start = window_end - 1n
  meas tran late_half avg v(xdut.xchain.ndet) from=$&window_middle to=$&window_end
  meas tran early_half avg v(xdut.xchain.ndet) from=$&window_start to=$&window_middle
  let reading[k] = late_half
  let early[k] = early_half
  let k = k + 1
end
let before = first_edge + 7 * period - 100p
let after = stop_time - 100p
meas tran done_before find v(test_done) at=$&before
meas tran done_after find v(test_done) at=$&after

setplot new
let step = vector(8)
let reading = tran1.reading
let early = tran1.early
let tone_off = vector(8) * 0 + tran1.tone_off
let done_before = vector(8) * 0 + tran1.done_before
let done_after = vector(8) * 0 + tran1.done_after
let tone_dbm = vector(8) * 0 + tone_level
setscale step
wrdata sequence.dat reading early tone_off done_before done_after tone_dbm

* the detector's level every 0.1 ns, to show each code settling within its cycle
setplot tran1
linearize v(xdut.xchain.ndet)
wrdata sequence_detector.dat v(xdut.xchain.ndet)
.endc
.end
