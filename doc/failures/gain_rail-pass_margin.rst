Pass device short of saturation at ss_hot
=========================================

At ss_hot, with vcc at 1.425 V and the rail at 1.280 V, the pass device has 145 mV across it, and the specification asks for Vds - vdss of at least 25 mV there in every mismatch sample.
PSP never reports vdss below ln(50) kT/q (its Vdsat_lim, 3.912 times the thermal voltage), which is 120.8 mV at 85 C, so Vds - vdss cannot pass 24.2 mV at that headroom whatever the size, and it comes closer to that bound only in deep weak inversion.
A hv pMOS of 10 mm at l = 0.45 um reported vdss = 201 mV at 12 mA, 40 mm still 148 mV and 400 mm 124 mV.

A pass device of 30 mm at l = 0.4 um, sized on ss_cold, where the floor is 79 mV, gave 55.6 mV at ss_cold and 31.1 mV in the worst of 30 samples there, against 1.4 mV at ss_hot and -19.9 mV in the worst sample (rail at 1.280 V, four-cell load).
Reaching 25 mV in every sample at ss_hot needs about 190 mV across the pass device.

The rail is now 1.20 V, so 225 mV stand across the pass device at ss_hot, and the device is 15 mm at l = 0.4 um. The cells lose about 0.5 dB of gain at ss_hot against a 1.25 V rail, and their cascode bases sit on vcas, which keeps the lower devices' Vce. The regulator bench gives 61 mV of margin at ss_hot and 126 mV at ss_cold, and the row gain_rail_headroom holds 25 mV in each of 30 samples at every corner.
