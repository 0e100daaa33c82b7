Detector base feed settling slowly
==================================

Without the coil the bases are fed from vsw through rhigh resistors. With 7.4 kohm base feeds, and with the detector transistor's collector still fed through its own 7 kohm resistor, the output was 4.6% of the step short of its final value 2 ns after the tone stepped from off to -20 dBm at ss_cold (step deck with the test buffer removed).
At low frequencies the collector resistor gave the detector transistor a gain of about 19 at ss_cold, so its base-collector capacitance loaded the base node about twenty times over, and the base recovered from the tone's step through the feed resistor with a time constant near 0.5 ns.
The collector now sits on vsw with only its RF bypass, and the feeds were cut to 5.5 kohm, which brings the error at 2 ns to 0.8% at ss_cold and 0.5% at ss_hot. The detector's collector now has about 0.35 V more than the replica's, which moves the tone-off level by less than 2 mV.
