* analog chain: every block of the ip but the sequencer
* ctl5..ctl0 are the switch controls in the vdd domain, det_en biases the detector and the test buffer
.subckt rf_chain rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc vss
x180 rfin n180 ctl5 vgh vss bit180
xfine n180 nfine ctl0 ctl1 ctl2 ctl3 vgh vss fine_line
x90 nfine n90 ctl4 vgh vss bit90
xgain n90 rfout vcc vss iref gain_stage
xdet rfout ndet vcc vss iref det_en detector
xbuf ndet atest vcc vss iref det_en test_buffer
xrail iref vgh vgh vdd vss gate_rail

* estimated wire loads: 30 um of 5 um wide top metal between blocks, and the gate rail's run to every driver
cw180 n180 vss 3f
cwfine nfine vss 3f
cw90 n90 vss 3f
cwout rfout vss 3f
cwvgh vgh vss 50f
.ends rf_chain
