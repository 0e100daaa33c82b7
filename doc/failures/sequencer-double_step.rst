Sequencer stepping twice for each tester clock
==============================================

In the first co-simulation of the sequencer with the kit's buffer cells (a tck transient at tt), the quick test advanced two codes on every tck edge and test_done rose after four cycles.
The pin reader, an adc_bridge, gave an unknown level while tck crossed between its two thresholds, and Icarus took both the 0 to x and the x to 1 changes as rising edges.
The reader now has one threshold at half of vdd, so every edge reaches the logic as a clean 0 to 1.
The same run showed that the counter stays unknown until rst_n has fallen once, so the test procedure and the testmode bench pulse rst_n before test_en rises.
