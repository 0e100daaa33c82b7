* the ip with the pins of the architecture: the analog chain and the sequencer
* the sequencer runs in icarus through d_cosim, its outputs pass the kit's buffer cells as on silicon
.subckt phase_shifter rfin rfout code0 code1 code2 code3 code4 code5 test_en test_full tck rst_n atest test_done
+ iref vdd vcc vss
xchain rfin rfout ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 det_en atest iref vdd vcc vss rf_chain

aread [tck rst_n test_en test_full code5 code4 code3 code2 code1 code0] [dtck drst_n dtest_en dtest_full dc5 dc4 dc3 dc2 dc1 dc0] pin_reader
aseq [dtck drst_n dtest_en dtest_full dc5 dc4 dc3 dc2 dc1 dc0] [dq5 dq4 dq3 dq2 dq1 dq0 ddet_en dtest_done] sequencer_logic
adrive [dq5 dq4 dq3 dq2 dq1 dq0 ddet_en dtest_done] [q5 q4 q3 q2 q1 q0 qdet_en qtest_done] cell_inputs

xb5 ctl5 q5 vdd vss sg13g2_buf_2
xb4 ctl4 q4 vdd vss sg13g2_buf_2
xb3 ctl3 q3 vdd vss sg13g2_buf_2
xb2 ctl2 q2 vdd vss sg13g2_buf_2
xb1 ctl1 q1 vdd vss sg13g2_buf_2
xb0 ctl0 q0 vdd vss sg13g2_buf_2
xbdet det_en qdet_en vdd vss sg13g2_buf_2
xbdone test_done qtest_done vdd vss sg13g2_buf_2

.model pin_reader adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model cell_inputs dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
.ends phase_shifter
