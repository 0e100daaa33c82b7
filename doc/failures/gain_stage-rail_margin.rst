Rail loop with no phase margin
==============================

Once the reference hung from the rail, the loop gain rose by 14 dB and crossed 0 dB at 10 to 17 MHz, above the pole at the pass device's gate (1/gm of its mirror diode against about 12 pF of gate), and the loop had 0 to 11 degrees of margin at tt and ss_hot and less than zero at ss_cold and ff_cold (loop opened at the sense line, four cells as load). A 9.6 pF capacitor at the amplifier's output made that node the dominant pole and gave 26 to 81 degrees, the least at ff_cold, where the loop gain is highest. A 6.5 kohm rppd in series with it adds a zero near the gate pole, and the regulator bench now gives 73 degrees at tt, 91 at ss_hot, 79 at ss_cold and 65 at ff_cold.
