Supply step phase after the re-tuned match
==========================================

After the matches were re-tuned for a -9 dB return loss, the stage deck on the built netlist at ss_hot showed a +60 mV vcc step moving S21 by 1.03 degrees (1.05 with the detector enabled), against 0.97 degrees before. The DC deck of the cell shows the RF pair current rising by 0.7% for the same step with the cascode base held within 0.7 mV. Lowering the rsil output shunt from 610 to 500 ohm raised the shift to 1.07 degrees, so it does not come from the loaded Q at the collector, and it is not yet fixed.
