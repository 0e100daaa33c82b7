supply: the 64 states at 140 GHz at the corner's supplies and with each moved 60 mV toward mid-range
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
let vdd_nominal = @vsupply[dc]
let vcc_nominal = @vsupply_hbt[dc]
* 60 mV toward the middle of each range, down where the corner sits at the middle
let vdd_step = -0.06
if vdd_nominal < 1.19
  let vdd_step = 0.06
end
let vcc_step = -0.06
if vcc_nominal < 1.49
  let vcc_step = 0.06
end
let run = 0
while run < 3
  let vlogic = vdd_nominal + (run eq 1) * vdd_step
  let vhbt = vcc_nominal + (run eq 2) * vcc_step
  alter vsupply dc = $&vlogic
  alter vsupply_hbt dc = $&vhbt
  * the first state's operating point, by gmin stepping, sets the start of every later one (the nodesets included
  * above, and at 85 C the HBTs started off), from which each later state converges by Newton alone
  op
  source benches/chain_start.ngs
  setplot const
  * reset restores the deck's supplies
  alter vsupply dc = $&vlogic
  alter vsupply_hbt dc = $&vhbt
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
    sp lin 3 139e9 141e9
    let state = vector(length(frequency)) * 0 + code
    let setting = vector(length(frequency)) * 0 + run
    wrdata supply.dat setting state s_1_1 s_2_1 s_1_2 s_2_2
    * drop the analysis once written: each kept plot holds every node, about 30 MB a state on the extracted core
    destroy $curplot
    let code = code + 1
  end
  let run = run + 1
end
.endc
.end
