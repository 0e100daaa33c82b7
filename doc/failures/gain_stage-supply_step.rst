Gain stage supply sensitivity
=============================

In the two-cell stage a 60 mV step of vcc at tt moved S21 by 0.51 dB and its phase by 2.8 degrees, because the cascode base followed vcc. Each cell then got a shunt regulator for its cascode base, but the collector still hung from vcc, and at ss_hot a step moved the chain by 1.03 degrees. The review of the three-cell plan put three matched cells on vcc at 2 to 5 degrees.

The cells' collectors, cascode bases and bias diodes now run from one rail made by gain_rail, 1.353 V at tt and 1.344 V at ss_hot, which leaves 81 mV below vcc at ss_hot. In the supply bench the vcc step moves the chain by 0.06 degree at ss_cold and 0.11 degree at ss_hot, so nearly all of supply_phase there comes from the vdd step (1.47 and 1.40 degrees), which reaches the fine line through the gate rail.

The rebuilt stage keeps the collectors on a regulated rail, now 1.20 V, and puts the cascode bases on vcas at 1.375 V, a second regulated rail. Collectors fed straight from vcc moved the stage by 3.1 degrees for the vcc step (Collectors on vcc). In the supply bench the vcc step now moves the chain by 0.013 degree at ss_hot and 0.004 degree at ss_cold.
