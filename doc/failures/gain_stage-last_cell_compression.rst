Last cell compressing in the test mode
======================================

With every cell's collector on the 1.20 V rail and its cascode base on vcas at 1.375 V, the last cell's cascode device ran with its base-collector junction 0.19 V forward and the cell drew 0.9 mA at ss_cold, so the stage's output compressed by 1 dB at -18.6 dBm there. The test procedure places code 0 at -20 to -17 dBm at rfout, and in the testmode bench at ss_cold no quick code read within 1 dB of its prediction: the strong codes read 1.2 to 1.3 dB low, and the weak codes that follow them 1.8 dB low, because the compressed cell's bias recovers slowly after each strong code. At ss_hot, with 4 dB between the strongest code and the compression point, 5 of 8 codes read within 1 dB.

The last cell's collector coil now returns to vcc, which gives its cascode device about 50 mV of reverse bias at vcc = 1.425 V, with its own decoupling on vcc. Its collector is the only one that follows vcc, and a 60 mV vcc step now moves the chain by 0.43 degree at ss_hot (supply bench). The compression point at ss_cold rose to -17.0 dBm, 1.3 dB above the strongest quick code, and the testmode bench still read 3 of 8 codes within 1 dB at ss_cold and 5 of 8 at ss_hot, where the weak codes read 1.3 dB low while the detector's output still drifts within its 4 ns cycle. The row stays on the pending list until the test procedure's levels and judging are rebuilt: more headroom for the last cell costs power that the specification's 16 mW does not leave at tt.
