Gain stage supply sensitivity
=============================

A 60 mV step of vcc at tt moves S21 at 140 GHz by 0.51 dB and its phase by 2.8 degrees in the S-parameter deck of the stage, against 0.15 dB and 0.7 degree. The cascode base follows vcc, so the lower transistor's Vce and its forward-biased base-collector junction follow the step, and with the cascode bases held at a fixed 1.5 V the same step moves S21 by 0.12 dB and 0.03 degree. This is not fixed yet, because at ss_cold the cascode base must stay within 55 mV of vcc to keep 0.4 V across the lower transistor.
