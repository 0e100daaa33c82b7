testmode gain: S21 at 140 GHz of the eight quick-test codes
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

* fine bits together, each coarse bit apart, through the pads' 1 kohm
vfine fine 0 dc 0
vbit4 bit4 0 dc 0
vbit5 bit5 0 dc 0
rcode0 fine ctl0 1k
rcode1 fine ctl1 1k
rcode2 fine ctl2 1k
rcode3 fine ctl3 1k
rcode4 bit4 ctl4 1k
rcode5 bit5 ctl5 1k
* test mode on, as in the quick test: the biased detector loads rfout less than an unbiased one
vtest test_on 0 dc {vdd}
rtest test_on det_en 1k
ctester atest 0 20p
rtester atest 0 1meg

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
let step = 0
while step < 8
  let level = (step - 2 * floor(step / 2)) * vlogic
  alter vfine dc = $&level
  let level = (floor(step / 2) - 2 * floor(step / 4)) * vlogic
  alter vbit4 dc = $&level
  let level = floor(step / 4) * vlogic
  alter vbit5 dc = $&level
  sp lin 3 139e9 141e9
  let state = vector(length(frequency)) * 0 + step
  wrdata gain.dat state s_1_1 s_2_1 s_1_2 s_2_2
  * drop the analysis once written: each kept plot holds every node, about 30 MB a state on the extracted core
  destroy $curplot
  let step = step + 1
end
.endc
.end
