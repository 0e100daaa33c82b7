testmode sequence: part of the quick test run by the sequencer at a 250 MHz tester clock, the tone at the level that the tone steps chose
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include spice/rf_chain.spice
.include phase_shifter.spice
.include benches/host_ref.spice
.include tone_level.spice
.include sequence_part.spice
.include benches/testmode/tone_frequency.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout code0 code1 code2 code3 code4 code5 test_en test_full tck rst_n atest test_done iref vdd vcc 0
+ phase_shifter
ctester atest 0 20p
rtester atest 0 1meg
rload rfout 0 50

* the eight codes run in two parts side by side, each from reset: the first reads codes 0 to 3; the second steps the
* sequencer past codes 0 to 2 on fast tck edges as the tone comes on, applies code 3 on the tester clock, as in one whole
* run, and reads codes 4 to 7 (sequence_part.spice sets skipped and reads); the fast edges come after the tone, since
* with the tone off the second of them stopped the run at tt ('timestep too small', under gear too)
.param preroll={skipped > 0 ? 1 : 0}
.csparam skipped = {skipped}
.csparam preroll = {preroll}
.csparam reads = {reads}

* test_en high and the detector biased from the operating point on, as after a long wait in test mode:
* the sequencer's outputs are low at the operating point, so det_en is set there, and the detector then
* settles within 3 ns of the start, against 40 ns from a rise of test_en inside the run
* reset, tone-off reading from 3 to 4 ns, tone on at 4 ns, the skipped codes on edges 0.3 ns apart from 4.1 ns,
* tck edges every 4 ns from 5 ns
.ic v(xdut.det_en)={vdd}
.param period=4n first_edge=5n
.csparam period = {period}
.csparam first_edge = {first_edge}
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
vtest test_en 0 dc {vdd}
vfull test_full 0 dc 0
* the tester clock and the fast edges in series; neither pulses while the other does
vtck tck tck_fast pulse(0 {vdd} {first_edge - 25p} 50p 50p {period / 2 - 50p} {period} {preroll + reads})
vtck_fast tck_fast 0 pulse(0 {skipped > 0 ? vdd : 0} {4.1n - 25p} 50p 50p 100p 300p {max(skipped, 1)})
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
* KLU takes about a quarter less time a step here than the default sparse solver, with the same readings; the
* operating-point decks keep the default, under which gmin stepping needs a quarter of the iterations
.option reltol=1e-3 method=trap trtol=1 klu

.control
set num_threads=1
* keep only what the figures read: the whole chain over the tone's steps fills a gigabyte otherwise
save v(xdut.xchain.ndet) v(test_done)
set wr_singlescale
set wr_vecnames
let stop_time = first_edge + (preroll + reads) * period
tran 0.1n $&stop_time 0 $&tone_step
meas tran tone_off avg v(xdut.xchain.ndet) from=3n to=4n

* each code read over the last 1 ns of its tester cycle, its two halves apart, ending 100 ps before the next edge
let reading = vector(reads)
let early = vector(reads)
let k = 0
while k < reads
  let window_end = first_edge + (preroll + k + 1) * period - 100p
  let window_middle = window_end - 0.5n
  let window_start = window_end - 1n
  meas tran late_half avg v(xdut.xchain.ndet) from=$&window_middle to=$&window_end
  meas tran early_half avg v(xdut.xchain.ndet) from=$&window_start to=$&window_middle
  let reading[k] = late_half
  let early[k] = early_half
  let k = k + 1
end
* test_done low before the last code's edge and high after it
let before = stop_time - period - 100p
let after = stop_time - 100p
meas tran done_before find v(test_done) at=$&before
meas tran done_after find v(test_done) at=$&after

setplot new
let step = vector(reads) + skipped + preroll
let reading = tran1.reading
let early = tran1.early
let tone_off = vector(reads) * 0 + tran1.tone_off
let done_before = vector(reads) * 0 + tran1.done_before
let done_after = vector(reads) * 0 + tran1.done_after
let tone_dbm = vector(reads) * 0 + tone_level
setscale step
wrdata sequence.dat reading early tone_off done_before done_after tone_dbm

* the detector's level every 0.1 ns, to show each code settling within its cycle
setplot tran1
linearize v(xdut.xchain.ndet)
wrdata sequence_detector.dat v(xdut.xchain.ndet)
.endc
.end
