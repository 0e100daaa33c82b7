Detector reading low with ngspice's default truncation tolerance
================================================================

The detector's rectified rise at -15 dBm came out 47 mV in the transfer deck at reltol=1e-3 with trapezoidal integration and ngspice's default trtol of 7, against 62 mV at reltol=1e-4 with 0.25 ps steps (tt), which reads about 1.2 dB low.
The rectified level of a 140 GHz tone rests on the shape of every cycle, and trtol=7 let the steps grow until the waveform's peaks were cut.
Every deck that rectifies the tone (the detector bench and the testmode transfer and sequence decks) now sets trtol=1, which brings the rise to 61 mV.
