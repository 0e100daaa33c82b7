Reference copy in triode under a single master unit
===================================================

With the iref master as one sg13_hv_nmos of w=10u l=2u carrying the whole 100 uA, its gate sat at 1.23 V at tt, and the copy in the gate rail, whose drain is a pMOS diode below vdd, had 0.37 V across it against a saturation voltage near 0.6 V.
The copy ran in triode and the reference read 0.31 V instead of 0.33 V in the loop deck at tt (the op point of the gate_rail bench), and worse at 1.08 V.
The master is now four units in parallel (25 uA a unit), which brings its gate to about 0.92 V, and the pMOS mirror above the copy was widened to w=8u a unit so that its diode drops less.
Every block that mirrors iref takes 25 uA from one slave unit.
