model chain: S-parameters at 140 GHz of the transistor chain's 64 states, for the model to be judged against
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include spice/rf_chain.spice
.include benches/host_ref.spice
.include benches/chain_start.spice

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc 0 rf_chain
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* code and test pins through the pads' 1 kohm, tester load on atest
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vtest test_off 0 dc 0
rcode0 code0 ctl0 1k
rcode1 code1 ctl1 1k
rcode2 code2 ctl2 1k
rcode3 code3 ctl3 1k
rcode4 code4 ctl4 1k
rcode5 code5 ctl5 1k
rtest test_off det_en 1k
ctester atest 0 20p
rtester atest 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let vlogic = @vsupply[dc]
op
source benches/chain_start.ngs
setplot const
let code = 0
while code < 64
  let level = (code - 2 * floor(code / 2)) * vlogic
  alter vcode0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vlogic
  alter vcode1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vlogic
  alter vcode2 dc = $&level
  let level = (floor(code / 8) - 2 * floor(code / 16)) * vlogic
  alter vcode3 dc = $&level
  let level = (floor(code / 16) - 2 * floor(code / 32)) * vlogic
  alter vcode4 dc = $&level
  let level = floor(code / 32) * vlogic
  alter vcode5 dc = $&level
  sp lin 1 140e9 140e9
  let state = vector(length(frequency)) * 0 + code
  wrdata chain.dat state s_1_1 s_2_1 s_1_2 s_2_2
  destroy $curplot
  let code = code + 1
end
.endc
.end
