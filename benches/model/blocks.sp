model blocks: each block of the chain between ports of its own at 140 GHz, in each of its states
.include header.spice
.include cells.spice
.include spice/coil.spice
.include spice/fine_line.spice
.include spice/gain_stage.spice
.include benches/host_ref.spice
.include benches/chain_start.spice

* the blocks as rf_chain joins them, with each rf node cut into the two ports that meet there; a wire load stays with
* the block that drives its node, and the names are the chain's, so that chain_start serves here too
.subckt model_blocks p1 p2 p3 p4 p5 p6 p7 p8 p9 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc vss
x180 p1 p2 ctl5 vgh vss bit180
xfine p3 p4 ctl0 ctl1 ctl2 ctl3 vgh vss fine_line
x90 p5 p6 ctl4 vgh vss bit90
xgain p7 p8 vcc vss iref gain_stage
xdet p9 ndet vcc vss iref det_en detector
xbuf ndet atest vcc vss iref det_en test_buffer
xrail iref vgh vgh vdd vss gate_rail
cw180 p2 vss 3f
cwfine p4 vss 3f
cw90 p6 vss 3f
cwout p8 vss 3f
.ends model_blocks

xhost iref 0 host_ref
vsupply vdd 0 dc {vdd}
vsupply_hbt vcc 0 dc {vcc}
xdut p1 p2 p3 p4 p5 p6 p7 p8 p9 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc 0 model_blocks

* ports: bit180 1 and 2, fine_line 3 and 4, bit90 5 and 6, gain_stage 7 and 8, detector 9; each a source behind
* 50 ohm, so that s_ij = 2 v(p_i) - (i = j) while port j drives
vdrive1 drive1 0 dc 0 ac 0
rport1 drive1 p1 50
vdrive2 drive2 0 dc 0 ac 0
rport2 drive2 p2 50
vdrive3 drive3 0 dc 0 ac 0
rport3 drive3 p3 50
vdrive4 drive4 0 dc 0 ac 0
rport4 drive4 p4 50
vdrive5 drive5 0 dc 0 ac 0
rport5 drive5 p5 50
vdrive6 drive6 0 dc 0 ac 0
rport6 drive6 p6 50
vdrive7 drive7 0 dc 0 ac 0
rport7 drive7 p7 50
vdrive8 drive8 0 dc 0 ac 0
rport8 drive8 p8 50
vdrive9 drive9 0 dc 0 ac 0
rport9 drive9 p9 50

* fine code on ctl0 to ctl3, both coarse bits on the state's lowest bit, test mode off, through the pads' 1 kohm
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcoarse coarse 0 dc 0
vtest test_off 0 dc 0
rcode0 code0 ctl0 1k
rcode1 code1 ctl1 1k
rcode2 code2 ctl2 1k
rcode3 code3 ctl3 1k
rcode4 coarse ctl4 1k
rcode5 coarse ctl5 1k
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
let state = 0
while state < 16
  let level = (state - 2 * floor(state / 2)) * vlogic
  alter vcode0 dc = $&level
  alter vcoarse dc = $&level
  let level = (floor(state / 2) - 2 * floor(state / 4)) * vlogic
  alter vcode1 dc = $&level
  let level = (floor(state / 4) - 2 * floor(state / 8)) * vlogic
  alter vcode2 dc = $&level
  let level = floor(state / 8) * vlogic
  alter vcode3 dc = $&level
  foreach drive 1 2 3 4 5 6 7 8 9
    alter vdrive{$drive} acmag = 1
    ac lin 1 140e9 140e9
    let state_run = vector(length(frequency)) * 0 + const.state
    let drive_run = vector(length(frequency)) * 0 + $drive
    wrdata blocks.dat state_run drive_run v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9)
    destroy $curplot
    alter vdrive{$drive} acmag = 0
  end
  let state = state + 1
end
.endc
.end
