Cascode base regulator with a resistor load
===========================================

The first regulator loaded its error amplifier with a resistor, so its gain was only Vsg/Vt, and the feed in triode left the shunt little gain of its own. In the DC deck of the cell at ss_hot a 60 mV vcc step still moved the cascode base by 5 mV. The load is now a pmos current source, with an emitter resistor and a Miller capacitor across the shunt device to keep the loop stable, and the same step moves the base by under 1 mV at every corner.
