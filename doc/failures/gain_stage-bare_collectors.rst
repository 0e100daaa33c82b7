Collectors on vcc
=================

With the collector coils' cold ends on vcc and the cascode bases and mirrors on ideal rails of their own, an npn13G2 cell at 140 GHz gains 0.44 dB of maximum available gain at ss_hot against a collector rail at 1.28 V, because the cascode device keeps its full Vce. A four-cell stage tuned on the stage model then read 17.1 dB at ss_hot on the netlists, but a 60 mV step of vcc moved it by 3.1 degrees and 0.36 dB at ss_hot and by 3.1 degrees at tt, against 1.5 degrees and 0.3 dB for the whole chain (scratch AC decks of the stage at 140 GHz, supplies stepped by 60 mV). The step moves the cascode devices' collector-base capacitance, which sits on the tuned collector tanks, as finding G2 of the design review found for bare collectors. Letting vcas follow vcc 50 mV below it, so that Vcb stays put, made it worse (7.6 degrees at ss_hot), because the lower device's Vce then moves by the whole step.

The collectors stay on the regulated rail. The rail is 1.25 V, low enough that the hv PMOS pass device keeps its drain above its saturation voltage at ss_hot, and the cascode bases sit on vcas at 1.375 V, a shunt-regulated rail that works with 50 mV below vcc. The cells lose 0.58 dB of maximum available gain each at ss_hot against bare collectors, and the stage has five cells to pay for it.
