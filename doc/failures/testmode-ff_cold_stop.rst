Test-mode transient stopping at ff_cold
=======================================

At ff_cold the eight-code transient stops with ngspice's 'timestep too small' in the lower npn13G2 of the first gain cell, at the start of a falling edge of tck: at 35 ns in the first whole run and at 74.95 ns in the second, after the sequence was moved later, in both cases on the third falling edge after the tone came on.
The sequencer does nothing on a falling edge, so the edge reaches the analog solver only as an event of the pin reader, which forces a time point there; the cause beyond that has not been found.
Runs of the same deck with 200 ps tck edges, and with rshunt=1e12 added, stopped at the same edge, so neither the edge's speed nor a floating node is the cause.
It is not mended; the row test_mode has no figure at ff_cold and stands on the pending list.
