Test-mode tone fixed at -15 dBm
===============================

With the ff_cold stop bypassed by damped trapezoidal steps (xmu=0.4), the testmode bench read every code about 10 dB below the level that the chain's AC gain predicts at ff_cold (code 0 at -11.7 dBm against -1.7 dBm), so codes_ok was 0.
Two causes added up.
The fixed -15 dBm tone puts the quick codes at -8 to -1.7 dBm at rfout at ff_cold, above the detector's range and up to the gain stage's compression, whose output 1 dB compression point the compression deck puts at -5.6 dBm there.
The damping also took its own share, because at 0.25 ps steps xmu=0.4 reads a -40 dBm tone 5 dB low at rfout at tt.
No single tone fits every corner, since the chain's gain at code 0 moves from -7.0 dB at ss_hot to +13.3 dB at ff_cold and the quick codes span up to 10.8 dB at one corner.

The bench now sets the tone as the test procedure does.
It starts at -54 dBm and raises the tone in 3 dB steps, running one short transient of the chain at code 0 a step, until code 0, the quick code with the most gain, reads -20 dBm or more at rfout through the detector transfer, and runs the eight-code sequence at that level. With the four-cell stage the chain's gain at code 0 runs from about 0 dB at ss_hot to +42 dB at ff_cold, which the 18 levels cover, and the weakest quick code then reads near -33 dBm, inside the transfer's -36 dBm floor.
The stepping runs from the chain's operating point with the detector biased, so a step takes one 1.8 ns transient.
