Detector slope collapsed at high power
======================================

With 750 ohm emitter resistors and 5 kohm collector resistors the 140 GHz transient deck at ff_cold steered the whole tail current into the detector transistor above -9 dBm, so the replica cut off and the slope fell to 0.12 mV/dB at -5 dBm. The emitter resistors were raised to 1.5 kohm and the collector resistors to 7 kohm (ratio 4.7), which doubles the steering range, and the slope at ff_cold now stays above 10 mV/dB up to -4 dBm.
