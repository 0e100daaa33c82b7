Fine range at the cap bcs crossings
===================================

At the crossing ss_hot_pbcs (ss MOS, HBT wcs, res and cap bcs, 1.08 V, 85 C) the chain's fine range is 76.9 degrees against the specification's 90, and at ss_cold_pbcs and ff_hot_low it is 86.6 and 85.7 degrees (chain bench, extracted core, commit 3b7a65b).
The line's range follows cap_cmim, which moves every unit by 10% between the nominal and the bcs corner, and it also falls where the switches are slow and hot, because the on-resistance lowers the capacitance that an on unit presents.
The core bench reads a least bank ratio of 1.282 at ss_hot_pbcs against 1.32 at ss_hot, and the four-corner line keeps 91.4 degrees at ss_hot with cap wcs, so ss_hot_pbcs is short by 13 degrees.

Every way to lengthen the line also lengthens its loss at code 15, and the worst state of the chain already misses the specification's -10 dB at ss_hot.
Three changes to the line were each built (drawn, checked by DRC and LVS, extracted with rfmode=1) and run on the chain bench, from copies of the project at commit 3b7a65b, and none was kept.

=================================== ============ ============ ============ ================
Line                                ss_hot_pbcs  ss_hot       ff_cold      Worst state at
                                    range (deg)  range (deg)  range (deg)  ss_hot (dB)
=================================== ============ ============ ============ ================
as built: 130 pH, 2.2 um, 20 um     76.9         91.4         93.2         -11.15
150 pH sections                     85.3         95.9         105.5        -15.69
2.4 um units                        88.0         97.5         109.8        -16.62
24 um switches                      74.7         90.7         89.1         -10.58
140 pH sections and 2.4 um units    91.4         96.8         114.9        -19.35
=================================== ============ ============ ============ ================

Only the last line, a combination of the first two, reaches 90 degrees at the crossing, and it costs 8.2 dB in the worst state at ss_hot.
The wider switch gains 0.57 dB at ss_hot but loses range everywhere, falls short at ff_cold and misses the core's bank ratio row (1.300 at ss_hot against 1.32).
The line therefore stays sized for the four corners, and fine_range_crossings and turn_crossings stay on the pending list, where the turn gap of 15.3 degrees at ss_hot_pbcs is the 90 degrees less the short fine range of the same crossing (8.2 degrees with the last line above).
A larger range at equal loss needs a unit with a higher on/off ratio, which the drawn drain wiring limits (Fine range lost to the drain wiring of the drawn units), or more gain at ss_hot from the gain stage.
