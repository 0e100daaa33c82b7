Stability shunts at 140 GHz
===========================

The stage model first held each collector's stability shunt as an ideal resistor with its corner factor and a capacitance at each end. Asked for the most gain at ss_hot, it pushed the rppd shunts of the first four cells to 30 kohm (58 um), where the model said they cost nothing. On the netlists that stage gave 16.4 dB at ss_hot against 19.2 dB in the model, and 50.4 against 55.2 dB at ff_cold. A kit rppd resistor of that length is a distributed RC line at 140 GHz: its conductance there is lowest near 18 um (0.14 mS at ss_hot, 7.2 kohm) and rises with length, to 0.33 mS at 50 um, so a long shunt loads the collector more than a short one.

The model now takes each shunt's admittance from a table of kit rppd and rsil resistors, 0.5 um wide, run in ngspice at every corner from 1 to 300 GHz, and interpolated in length. With it the model and the netlists agree within 0.2 dB at every corner for the same stage, and the shunts of the built stage are 13 to 18 um of rppd on the first four collectors and 26 um of rsil on the last.
