Gain at ss_hot
==============

The stage gives 4.1 dB at 140 GHz at ss_hot with the detector attached, against about 16 dB that the chain needs there. An ideally biased Nx=3 cascode has at most 8.6 to 9.3 dB of available gain at ss_hot, and 6.6 dB once its Q = 15 collector coil is added, while the same cell with its coil has 13.0 dB at tt and 20.1 dB at ff_cold. Holding S11 and S22 under -10 dB from 130 to 150 GHz at all four corners, ff_cold included, forces a low loaded Q at the collector, so a shunt rppd of 456 ohm is needed there.

The three attempts at more ss_hot gain, each with every match held at all four corners, are listed below.

============================================================ ===============
Attempt                                                      S21 at ss_hot
============================================================ ===============
matches tuned for ss_hot gain, band and corners held         4.6 dB
a series coil added to the output match (double tuning)      4.7 dB
cascode base coil cut from 2.8 pH to 0.3 pH                  4.9 dB
============================================================ ===============

The first figure comes from the S-parameter deck of the stage. The other two come from a network model of the cell's extracted core two-port, which agreed with that deck within 0.1 dB at ss_hot. None of them comes near 16 dB. The binding limits are the match at ff_cold and the S22 with the detector enabled at ss_cold. The first attempt still left S22 at -9.5 dB at ss_cold with the detector enabled, so the match in the cell gives up 0.5 dB of it to bring every return loss to -10 dB or better.
