Cascode regulator with 23 degrees of phase margin at ff_cold
============================================================

A review of the gain cell opened the cascode-base regulator's loop at the base of its amplifier transistor with a Tian probe, and found 23 degrees of phase margin at ff_cold (crossover 133 MHz, 42 degrees at tt), with a 20 uA step into the cascode base ringing at a damping ratio near 0.2.
The Miller capacitor across the shunt device had no zero, and the 1 pF decoupling at the cascode base set a second pole close to the crossover.
A 3 kohm rppd now sits in series with the Miller capacitor and the decoupling is 0.25 pF, which the same probe put at 52 degrees at ff_cold and 73 degrees at tt, at a cost of 0.2 dB of stage gain at ss_hot (5.7 dB in the gain_stage bench).
The project has no bench of its own for this loop yet.
