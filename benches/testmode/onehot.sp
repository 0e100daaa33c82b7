testmode one-hot: every code bit through the sequencer to its switch control, test_en low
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
rsource rfin 0 50
rload rfout 0 50
ctester atest 0 20p
rtester atest 0 1meg

* reset, then codes 0, 1, 2, 4, 8, 16 and 32 for 5 ns each, test_en low throughout
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
vtest test_en 0 dc 0
vfull test_full 0 dc 0
vtck tck 0 dc 0
vcode0 code0 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
vcode1 code1 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
vcode2 code2 0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
vcode3 code3 0 pwl(0 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
vcode4 code4 0 pwl(0 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
vcode5 code5 0 pwl(0 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)

* at ss_hot the first gain cell's lower npn13G2 stalls the first time step at reltol=1e-4 (gear or trapezoidal),
* so this deck, which reads only the switch controls, runs at reltol=1e-3
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.ctl0) v(xdut.ctl1) v(xdut.ctl2) v(xdut.ctl3) v(xdut.ctl4) v(xdut.ctl5)
tran 20p 40n
linearize
wrdata onehot.dat v(xdut.ctl0) v(xdut.ctl1) v(xdut.ctl2) v(xdut.ctl3) v(xdut.ctl4) v(xdut.ctl5)
.endc
.end
