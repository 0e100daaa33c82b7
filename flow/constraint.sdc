current_design sequencer

# tester clock
create_clock -name tck -period 10 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# tester pins
# The tester launches rst_n from a tck edge like every other pin, so its release is checked for recovery and removal.
set tester_inputs [get_ports {rst_n test_en test_full code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {tck rst_n test_en test_full code[*]}]
set_input_delay -clock tck -max 2.0 $tester_inputs
set_input_delay -clock tck -min 0.1 $tester_inputs

# switch drivers
# With test_en low, code reaches ctl through gates only. That path is timed as an ordinary input-to-output path within
# one tck period, because the tester changes code on a tck edge and the switch drivers must settle before the next one.
set driver_pins [get_ports {ctl[*] det_en test_done}]
set_load 0.01 $driver_pins
set_output_delay -clock tck -max 2.0 $driver_pins
set_output_delay -clock tck -min 0.0 $driver_pins
