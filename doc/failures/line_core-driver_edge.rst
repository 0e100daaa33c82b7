Slow gate edge from undersized bit drivers
==========================================

With 10 kohm gate resistors and a second inverter of 1/2 um for every bit, the b3 gates rose in well over 2 ns at tt in a transient deck of the drivers, because eight 28 um gates loaded one small inverter through the resistors.
The gate resistors were cut to 3 kohm, which still floats the gate at 140 GHz and moves the fine range by about 1 degree, and the second inverter was scaled to 0.5/1 um per unit it drives.
The b3 gate now rises in 0.56 ns and falls in 0.38 ns (10 to 90%) at tt.
