Rail that did not start
=======================

With vcc ramped from 0 V in 200 ns, the rail stayed within 2 mV of 0 V at tt, ss_cold and ff_cold. At 0 V on the rail both amplifier inputs sit at 0 V, the input pair has too little headroom above its nmos loads to work, and the nmos copy pulls vref a fraction of a millivolt below fb, so the amplifier holds the pass device off. A start-up device (MST) now pulls the pass device's gate down while the rail is below the threshold of MSE, which then holds MST off through a 1 Mohm rhigh pull-up. The regulator bench runs the same ramp and finds the rail within 1 uV of its operating point after 6 us at all four corners, and it is within 0.2 mV after 2 us at ss_hot, the slowest.
A second transient ramps vcc in 1 ms, as a bench supply does, and the row gain_rail_startup holds the larger of the two start errors to 5 mV.
