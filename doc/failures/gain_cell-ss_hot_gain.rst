Gain at ss_hot
==============

With every return loss held under -10 dB from 130 to 150 GHz at all four corners, the stage gave 4.1 dB at 140 GHz at ss_hot with the detector attached, against about 16 dB that the chain needs there. The match at ff_cold forced a low loaded Q at the collector, so a 456 ohm rppd shunt was placed there.

The attempts at more ss_hot gain, each with every match held at all four corners, are listed below.

================================================================== =============
Attempt                                                            S21 at ss_hot
================================================================== =============
matches tuned for ss_hot gain, band and corners held               4.6 dB
a series coil added to the output match (double tuning)            4.7 dB
cascode base coil cut from 2.8 pH to 0.3 pH                        4.9 dB
-9 dB goal, rsil output shunt, 100 ohm base feed, matches re-tuned 5.9 dB
================================================================== =============

The first figure comes from the S-parameter deck of the stage. The second and third come from a network model of the cell's extracted core two-port, which agreed with that deck within 0.1 dB at ss_hot. The fourth is the present design, measured with the stage deck on the built netlist with the detector disabled and enabled (5.9 and 6.5 dB), and it gives 12.5 dB at ss_cold and 16.0 dB at tt.

In the fourth attempt the base feed resistor was cut from 2 kohm to 100 ohm, so the base current drop no longer follows the low beta of the ss corners, and the RF pair current at ss_hot rose from 3.0 to 3.5 mA, while at tt it rose only from 3.9 to 4.1 mA. The output shunt is now a 610 ohm rsil, whose positive temperature and corner coefficients load the collector least at ss_hot and most at ff_cold. A series coil after the output capacitor, or extra shunt capacitors at the collector and the output, gave no more than 0.1 dB in the network model, and Nx=4 at the same current gave 0.1 dB less.

A gain of 16 dB at ss_hot is out of reach for two cells. The maximum available gain of an ideally biased Nx=3 cascode at 140 GHz at ss_hot is 8.5 dB at 3 mA, 8.9 dB at 4 mA and 9.0 dB at 5 mA, and Nx=4 or Nx=5 reach 9.2 dB at 6 mA. The cell's own core, biased as in the cell, has 9.1 dB at ss_hot, against 17.2 dB at tt and an MSG of 26 dB (k = 0.18) at ff_cold. Two lossless matched cores would therefore give at most 18 dB, and with Q = 15 coils the network model reaches only 10.8 dB for the stage when the match is held at ss_hot alone. Holding the match at tt and ss_cold as well leaves 7.9 dB, and adding ff_cold leaves 5.9 dB, so the ff_cold match alone costs 2 dB of ss_hot gain. The missing gain needs a third cell or a device with more gain at ss_hot, and a third cell at the present current does not fit in 14 mW.

The compensation that the cascode regulator received afterwards (its own note) cost 0.2 dB, so the stage now gives 5.7 dB at ss_hot in the gain_stage bench.
