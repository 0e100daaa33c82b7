chain: S-parameters of the 64 states from 125 to 155 GHz
.include ../spice/coil.spice
.include ../spice/fine_line.spice
.include ../spice/gain_stage.spice
.include ../spice/rf_chain.spice
.include host_ref.spice

.param vdd=1.2 vcc=1.5

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc 0 rf_chain

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* code and test pins through the pads' 1 kohm source resistance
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

* tester load on atest
ctester atest 0 20p
rtester atest 0 1meg

* the start of each state's operating point
.include chain_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let vlogic = @vsupply[dc]
* the first state's operating point, by gmin stepping, sets the start of every later one (the nodesets included
* above, and at 85 C the HBTs started off), from which each later state converges by Newton alone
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
  sp lin 31 125e9 155e9
  let state = vector(length(frequency)) * 0 + code
  wrdata chain.dat state s_1_1 s_2_1 s_1_2 s_2_2
  * drop the analysis once written: each kept plot holds every node, about 30 MB a state on the extracted core
  destroy $curplot
  let code = code + 1
end
.endc
.end
