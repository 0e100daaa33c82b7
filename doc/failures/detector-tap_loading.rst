Detector tap loading rfout
==========================

The detector's 3.5 fF tap into a base tuned by a 190 pH coil took 6.0 mS from rfout at 140 GHz at ss_hot with the detector off and 8.0 mS at tt, which cost the chain 1.3 dB of gain at ss_hot.
The coil raised the base to 1.3 times the voltage of rfout at ss_hot with the detector on and 2.0 times with it off, and the tap's conductance is the loss at the base (about 2 mS on, mostly the npn13G2's base resistance in series with its base-emitter capacitance, plus the coil) times the square of that ratio.
The coil was removed and the tap raised to 14 fF, so the tap and the base capacitance form a plain divider that puts about 3/4 of rfout on the base, and the conductance is at most 0.99 mS (ss_hot, detector on).
The base then sees about a third of the power it saw before, and this was made up by removing the 1.5 kohm emitter resistors of the detector pair, which leaves the pair's whole gain. The slope at ss_hot went from 2.73 to 3.41 mV/dB.
