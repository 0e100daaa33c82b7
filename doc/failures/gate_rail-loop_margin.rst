Gate rail loop with 23 degrees of phase margin
==============================================

The first loop drove the pass device straight from the error amplifier, and with a 20 pF output capacitor its loop gain crossed 0 dB at 56 MHz above the pole at the amplifier's output (the gate_rail bench at tt, 200 uA load).
It also moved the pass device's gate with vdd one for one, which would have let a 60 mV supply step through to vgh.
A second stage now sinks current from a pMOS diode that the pass device mirrors, so the gate follows vdd, and the output capacitor was raised to 40 pF and the amplifier's tail to 40 uA, which gives 53 to 87 degrees over the four corners.
