testmode sequence: the quick test run by the sequencer at a 100 MHz tester clock with a -15 dBm tone
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include spice/rf_chain.spice
.include phase_shifter.spice
.include benches/host_ref.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout code0 code1 code2 code3 code4 code5 test_en test_full tck rst_n atest test_done iref vdd vcc 0
+ phase_shifter
ctester atest 0 20p
rtester atest 0 1meg
rload rfout 0 50

* reset, test_en at 1.5 ns, tone off until 45 ns, tck edges from 50 ns
* the detector's bias and its transistors' self-heating (about 5 ns) settle for 40 ns before the tone-off reading
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
vtest test_en 0 pwl(0 0 1.5n 0 1.55n {vdd})
vfull test_full 0 dc 0
vtck tck 0 pulse(0 {vdd} 49.95n 50p 50p 4.95n 10n)
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0

* -15 dBm available from 50 ohm: 112.5 mV open-circuit peak
venvelope envelope 0 pwl(0 0 45n 0 45.05n 1)
btone tone 0 v = v(envelope) * 0.1125 * sin(2 * pi * 140e9 * time)
rsource tone rfin 50

* ngspice holds trtol at 1 beside XSPICE devices, so a 140 GHz tone at reltol=1e-4 with gear takes hours:
* the tone's decks run at reltol=1e-3 with trapezoidal steps and trtol=1, whose detector reading lies within
* 0.1 dB of a run at reltol=1e-4 and 0.25 ps, and the step follows the truncation error alone
.option reltol=1e-3 method=trap trtol=1

.control
set num_threads=1
* keep only what the figures read: the whole chain over the tone's steps fills a gigabyte otherwise
save v(xdut.xchain.ndet) v(test_done)
set wr_singlescale
set wr_vecnames
tran 0.1n 130n
meas tran tone_off avg v(xdut.xchain.ndet) from=40n to=45n
let reading = vector(8)
let early = vector(8)
let k = 0
while k < 8
  let window_start = 57n + 10n * k
  let window_middle = 58.5n + 10n * k
  let window_end = 60n + 10n * k
  meas tran late_half avg v(xdut.xchain.ndet) from=$&window_middle to=$&window_end
  meas tran early_half avg v(xdut.xchain.ndet) from=$&window_start to=$&window_middle
  let reading[k] = late_half
  let early[k] = early_half
  let k = k + 1
end
meas tran done_before find v(test_done) at=119n
meas tran done_after find v(test_done) at=129n
setplot new
let step = vector(8)
let reading = tran1.reading
let early = tran1.early
let tone_off = vector(8) * 0 + tran1.tone_off
let done_before = vector(8) * 0 + tran1.done_before
let done_after = vector(8) * 0 + tran1.done_after
setscale step
wrdata sequence.dat reading early tone_off done_before done_after
.endc
.end
