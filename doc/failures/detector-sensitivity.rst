Detector slope too low with a plain capacitive tap
==================================================

A 10 fF tap straight onto the base of the detector transistor gave 0.8 mV/dB at -20 dBm in the 140 GHz transient deck at tt, because only 0.57 of the node voltage reached the base and the emitter resistors absorbed half of the rectified change. A coil from the base to a decoupled bias node then resonated the base near 140 GHz behind a 3.5 fF tap, which gives 5 mV/dB at tt and 2.5 mV/dB at ss_hot at the cost of the rfout loading listed in the block's results. That tap later gave way to a plain 14 fF divider (Detector tap loading rfout).
