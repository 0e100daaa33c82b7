Test-mode code 32 not settled at ss_cold
========================================

In the same run, code 32 at ss_cold read within 0.8 dB of its prediction but its two half-windows differed by 0.28 dB, against the 0.25 dB that the bench allows for a settled reading.
Code 32 is the only step of the quick test that switches bit180, and the gates of its two 104 um switches rose with a 10-90% edge of about 1.9 ns at ss_cold through 3 kohm gate resistors from a 4 um driver, so the detector was still rising at the end of the 4 ns tester cycle.
The gate resistors are now 1.5 kohm, still about a hundred times the gates' reactance at 140 GHz, and the driver's second stage is twice as wide. The edge is about 1 ns at ss_cold, and the chain's figures at the four corners did not move (s21_worst -11.15 dB at ss_hot, fine range 97.6 deg at tt).
