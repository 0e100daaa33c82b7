Cascode base level rose with temperature
========================================

With all of the reference resistor in rsil the cascode base level rose by 0.5 mV/K, so in the DC deck of the cell at ss_hot it asked for 1.39 V, the feed ran out of headroom and the shunt device turned off. The resistor is now split between rsil and rppd so that its positive coefficient only cancels that of the error amplifier's Vbe, and the level stays between 1.339 and 1.362 V at all four corners.
