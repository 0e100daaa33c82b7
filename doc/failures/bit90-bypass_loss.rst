Bypass loss of the pi-section bit90
===================================

A pi line with the bypass switch S1 and a second switch S2 grounding a 28 pH coil in the bypass state lost 5.7 dB in that state and reflected -3.4 dB at its input in the delay state at tt in a sizing deck of the block.
The coil that cancels about 45 fF has only 25 ohm of reactance, so the 16 ohm of S2 made it lossy, and in the delay state the coil in series with the off capacitance of S2 loaded the line.
The line is now a tee whose middle shunt cap_cmim is grounded by S2 only in the delay state and held open by a coil across S2 in the bypass state, which loses 2.9 dB in both states at tt.
