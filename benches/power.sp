power: supply and reference power with test mode off
.include ../spice/coil.spice
.include ../spice/fine_line.spice
.include ../spice/gain_stage.spice
.include ../spice/rf_chain.spice
.include host_ref.spice

.param vdd=1.2 vcc=1.5

xhost iref_host 0 host_ref
vref_meter iref_host iref dc 0
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc 0 rf_chain

* 50 ohm terminations
rsource rfin 0 50
rload rfout 0 50

* code 63 through the pads' 1 kohm, test mode off
vcode_high code_high 0 dc {vdd}
vtest test_off 0 dc 0
rcode0 code_high ctl0 1k
rcode1 code_high ctl1 1k
rcode2 code_high ctl2 1k
rcode3 code_high ctl3 1k
rcode4 code_high ctl4 1k
rcode5 code_high ctl5 1k
rtest test_off det_en 1k
ctester atest 0 20p
rtester atest 0 1meg

.control
set num_threads=1
tran 10p 20n
meas tran vdd_current avg i(vsupply) from=10n to=20n
meas tran vcc_current avg i(vsupply_hbt) from=10n to=20n
meas tran iref_current avg i(vref_meter) from=10n to=20n
meas tran iref_volts avg v(iref) from=10n to=20n
let total_mw = 1000 * (iref_volts * iref_current - v(vdd)[0] * vdd_current - v(vcc)[0] * vcc_current)
print total_mw
.endc
.end
