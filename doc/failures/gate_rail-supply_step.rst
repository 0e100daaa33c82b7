Gate rail passing the vdd step at the slow corners
==================================================

The supply bench at ss_hot and ss_cold moved the chain's phase by 1.6 to 1.75 degrees for a 60 mV vdd step, against 1.5.
An operating-point deck of the rail under its real load showed vgh moving by 13 mV at ss_hot, a third of it from vref (the pMOS copy of iref changed with its drain voltage) and the rest from the loop's 13 to 20 dB of gain with 80 to 110 mV of headroom, where the 20 um pass device ran out of saturation.
The pMOS mirror now has l = 4 um, and the pass device is 80 um wide with its diode scaled alike, so it stays in weak inversion and saturated at that headroom.
vgh then moves by 9 to 12 mV, and the chain's phase by 1.41 degrees at ss_hot and 1.48 degrees at ss_cold.
