Phase of bit90 at ff_cold
=========================

With an 18.8 fF middle capacitor the delay state gave 82.6 degrees at ff_cold (an S-parameter deck of the block at ff_cold), below the 84 degree floor, because that corner takes 10% off every cap_cmim.
The capacitor was raised to 19.7 fF (3.62 um square), which centres the four corners between 84.5 and 92.1 degrees and keeps the ss_hot loss at 3.44 dB.
