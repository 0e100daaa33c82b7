Unequal loss of the two bit180 states
=====================================

With 57 pH coils in the 50 ohm hybrid arms and a 150 um switch, a sizing deck of the block lost 5.6 dB with the switches off and 3.9 dB with them on at tt, because the hybrid loses much more of the signal when both loads are open.
The 50 ohm arm coils were raised to 67.4 pH and the switch was cut to 104 um with a small cap_cmim making up the node capacitance.
The two states now differ by 0.23 dB at tt and 0.12 dB at ss_hot (S-parameter decks of the block at tt and ss_hot).
