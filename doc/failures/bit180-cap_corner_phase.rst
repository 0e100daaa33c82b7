Phase shift of bit180 at the capacitor corner
=============================================

With each load an nMOS switch plus a parallel coil and the full hybrid node capacitance drawn as cap_cmim, a sizing deck of the block gave 174 degrees at tt and 208 degrees at ss_hot, because the 10% cap_cmim spread at the load nodes detuned both the hybrid and the loads, and this reflective stage turns 4 degrees per GHz of detuning.
The parallel coils were removed and the off capacitance of each switch now forms most of the hybrid node capacitance at its port, so only 8 fF of cap_cmim is left there.
The phase is now 180.7 degrees at tt and 178.3 degrees at ss_hot (S-parameter decks of the block at tt and ss_hot).
