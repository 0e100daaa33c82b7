Test-mode readings of the strong codes low at ss_hot
====================================================

In the clean-clone CI run of f1bcdbc the testmode bench read 7 of 8 codes at ss_hot and at ss_cold.
At ss_hot the codes with fine code 0 read 0.8 to 1.14 dB below the chain's AC prediction while the fine-code-15 codes lay within 0.26 dB, and even at a -36 dBm tone, far from compression, code 0 read 0.9 dB low.
Three errors added up there: the trapezoidal steps of 0.25 ps, which the solver holds for the whole transient, answer a 140 GHz tone as the circuit answers about 140.6 GHz, and the high-Q states at ss_hot lose 0.27 dB of S21 to that shift (0.08 dB at 0.1 ps steps); the detector's transfer, taken on a 50 ohm source, read a further 0.19 dB low; and the last cell's soft compression at ss_hot takes about 0.2 dB at -16 dBm.
Shorter steps would have doubled the sequence transient, the bench's longest run.
The tone decks now run their tone at 139.44 GHz, the frequency that the trapezoidal rule at 0.25 ps maps onto 140 GHz (prewarping), with the step and the frequency in one include file. A transient of the chain at code 0 and ss_hot then gives S21 within 0.04 dB of the AC analysis, against 0.27 dB before.

With the prewarped tone and the faster bit180 gates, single testmode runs read 8 of 8 codes at tt, ss_cold and ff_cold, with reading errors of at most 0.20, 0.51 and 0.23 dB.
A copy of the bench with 0.5 ps steps and its tone prewarped for them ran in half the time, but its detector transfer moved by up to 13% between neighbouring levels against the 0.25 ps run, and it read 4 of 8 codes at ss_hot, the fine-code-15 codes 1.1 to 1.3 dB high, so the steps stay at 0.25 ps.
