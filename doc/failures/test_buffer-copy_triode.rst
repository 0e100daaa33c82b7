Test buffer copy in triode
==========================

The test buffer's copy of iref was switched at its source, so at ss_cold in test mode it had 0.175 V across it against the 0.226 V it needs, and the follower's current was 26% low and moved with the detector level.
The copy is now switched at its gate: an hv pMOS passes vbn to the gate in test mode, an hv nMOS holds the gate at 0 V outside it, and an inverter on vcc makes their control from en.
The test_buffer bench (DC sweep of the detector level under the tester load) gives 88 uA at a 1.0 V detector level at ss_cold with cap and res bcs, against 71 uA before, and a pin gain of at least 0.92 from 1.0 to 1.55 V.
