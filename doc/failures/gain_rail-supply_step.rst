Rail moving with vcc through the amplifier's tail
=================================================

The first error amplifier of the 1.280 V rail took one half of its pMOS pair through an nMOS mirror into the pass gate pg, and pulled pg up with a fixed pMOS copy of p0.
A 60 mV step of vcc moved the rail by 0.55 mV at tt, 0.89 mV at ss_hot and 2.2 mV at ss_cold.
The pair's tail sits 0.14 V below vcc at ss_cold, near the edge of saturation, and its current rose by 1.6% with the step, while the fixed pull-up did not, so the pair had to unbalance by 1.3 mV to hold pg.
The same mismatch of drain voltages between the tail and the pull-up also put the rail 4 mV low at ss_cold.

The amplifier is now a symmetric OTA: the other half reaches pg through a second nMOS mirror and a pMOS mirror, so a change of the tail current cancels at pg.
Each nMOS mirror is a wide-swing cascode with its gates on vbn, which holds the lower drains near 0.25 V whatever pg and vcc do.
The step now moves the rail by less than 0.005 mV at every corner and by at most 0.03 mV in the mismatch samples at ss_hot and ss_cold.
