Gain stage bias current followed temperature and the resistor corner
====================================================================

The first mirror lifted the diode's emitter with an rppd resistor, so that the two-cell stage drew 6.2 mA at tt, 4.0 mA at ss_hot and 10.5 mA at ff_cold, because the fixed drop set an exponential ratio that shrank as Vt grew. An rsil emitter resistor, whose coefficient tracks Vt, brought ss_hot and ss_cold within 5% of each other.

That mirror was still fed from a copy of iref, which falls by 10% at ss_hot with rppd. DC decks of one cell gave 0.91 to 0.94 of the tt current at ss_hot, with or without an ideal buffer for the base current, because the low beta at ss_hot steals current from the diode and the exponential ratio multiplies that loss by about three.

Each cell's diode is now fed from the regulated rail through 2.5 kohm of rppd, so its current grows as Vbe falls with temperature, and a shunt of about 25 kohm of rsil from the diode to ground steals less current hot than cold. The cells draw 2.11 mA at tt, 2.25 mA at ss_hot, 1.31 mA at ss_cold and 1.77 mA at ff_cold (collector current of the cell alone at each corner's rail). The low current at ss_cold costs nothing that matters, since a cell there still has 3.5 dB more gain than at ss_hot, and it leaves the lower device 0.43 V.

For the five-cell stage the diode is fed from the 1.20 V rail through 4 kohm of rppd, with 2 kohm of rsil at its emitter and 35 kohm of rsil across it, found by a DC grid of the three resistors on the kit's devices at the four corners. The cells draw 1.87 mA at tt, 2.08 mA at ss_hot, 0.89 mA at ss_cold and 1.15 mA at ff_cold (the cell alone with ideal rails), so the current now rises at ss_hot and falls at ff_cold, where the cells are closest to instability and have the most gain.
