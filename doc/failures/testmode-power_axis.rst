Test-mode readings 1.3 dB above the prediction
==============================================

With the tone-off reading settled, the testmode bench still read every code 1.2 to 1.5 dB above the level that the chain's AC gain predicts, at tt and ss_cold, so no code fell within 1 dB.
The transfer deck took the tone's available power from its 50 ohm source as the power at rfout, but the detector loads that node by about 1.1 dB, while the chain's S21 is the power delivered to the load; and the gain deck ran with test mode off, where the unbiased detector loads rfout 0.5 dB more than in the quick test.
The transfer deck now takes the power delivered to the 50 ohm load from the node's own rms in each window, and the gain deck runs with test mode on.
Judged again on the same sequence runs at tt and ss_cold, every code then lies within 0.35 dB.
