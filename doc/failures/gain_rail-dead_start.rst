Start-up transient that began at the operating point
====================================================

The regulator bench ramps vcc from 0 V through vsupply_hbt, which carries both a dc value and a PWL ramp.
ngspice took the dc value for the transient's initial point (its log says so in a note), so each start-up run began with every node at its operating point, the supply fell to 0 V at the first time step and came back.
The start error of the rail therefore described a short dip, not a start from a dead supply.

The bench now sets the source's dc value to 0 V before each transient, and the initial solution shows vcc, the rail, vcas and the pass gate at 0 V.
From there the rail and vcas come within 0.001 mV of their operating points after 6 us (200 ns ramp) and after 1.2 ms (1 ms ramp) at all four corners.
