testmode tone: one level of the tone-setting step, with the reference code 0 on the switch controls before any tck edge
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include spice/rf_chain.spice
.include benches/host_ref.spice
.include tone_level.spice
.include benches/testmode/tone_frequency.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc 0 rf_chain
ctester atest 0 20p
rtester atest 0 1meg
rload rfout 0 50

* test_en high and code 0 on the pins, as the sequencer passes them before the first tck edge,
* through the pads' 1 kohm; the chain starts from its operating point with the detector biased
vcode code 0 dc 0
rcode0 code ctl0 1k
rcode1 code ctl1 1k
rcode2 code ctl2 1k
rcode3 code ctl3 1k
rcode4 code ctl4 1k
rcode5 code ctl5 1k
vtest test_on 0 dc {vdd}
rtest test_on det_en 1k

* tone_dbm available from 50 ohm, from tone_level.spice, on at 0.5 ns
.csparam tone_level = {tone_dbm}
venvelope envelope 0 pwl(0 0 0.5n 0 0.55n 1)
btone tone 0 v = v(envelope) * 2 * sqrt(0.1 * pow(10, tone_dbm / 10)) * sin(2 * pi * tone_hz * time)
rsource tone rfin 50

* KLU takes about a quarter less time a step here than the default sparse solver, with the same readings; the
* operating-point decks keep the default, under which gmin stepping needs a quarter of the iterations
.option reltol=1e-3 method=trap trtol=1 klu

.control
set num_threads=1
save v(xdut.ndet)
set wr_singlescale
set wr_vecnames
set appendwrite
* steps held at tone_step, where the prewarped tone is answered as at 140 GHz
tran 0.1n 1.8n 0 $&tone_step
meas tran tone_off avg v(xdut.ndet) from=0.2n to=0.5n

* read 0.85 to 1.25 ns after the tone comes on, within a few percent of the settled rise, close enough to pick a step
meas tran early avg v(xdut.ndet) from=1.1n to=1.4n
meas tran reading avg v(xdut.ndet) from=1.4n to=1.8n
setplot new
let tone_dbm = vector(1) * 0 + tone_level
let reading = vector(1) * 0 + tran1.reading
let early = vector(1) * 0 + tran1.early
let tone_off = vector(1) * 0 + tran1.tone_off
setscale tone_dbm
wrdata tone.dat reading early tone_off
.endc
.end
