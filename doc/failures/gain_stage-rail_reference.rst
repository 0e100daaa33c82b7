Rail moved with vcc
===================

The first gain_rail took its reference from a pmos copy of iref on vcc into rppd, compared 0.15 of the rail with it in one amplifier stage, and drove the pass device through a second stage that the pass device mirrors. With the four cells as its load, a 60 mV vcc step moved the rail by 8.6 mV at tt and 12 mV at ss_hot (DC decks of the rail and four cells). Of that, 6 mV came from the reference, because the copy's drain voltage follows vcc, and the rest from a loop gain of only 4 dB at ss_hot, where the pass device runs in triode with 80 mV across it. The stage needs a stiffer rail than that: 10 mV of rail moves it by 0.4 to 0.7 dB and 0.5 to 1.6 degrees, mostly through the cells' bias, which the rail feeds.

The reference now hangs from the rail itself, as 25 uA of an nmos copy of iref through RA, so that no device on vcc sets it, and the amplifier compares the rail less that drop with 0.223 of the rail. This raises the feedback factor from 0.15 to 0.78, and longer loads and a 10 mm pass device give 23 dB of loop gain at ss_hot and 34 to 43 dB at the other corners (regulator bench). The same DC decks then gave 0.1 to 1.6 mV per step, and the supply bench gives 0.06 and 0.11 degree for the vcc step at ss_cold and ss_hot.

The nmos copy runs with 0.3 V on its drain against 0.92 V on its master, so its current and the rail fall by about 10 mV at ss_hot. RA is sized for 1.3435 V at ss_hot (81 mV below vcc), which puts the rail at 1.353 V at tt, 1.354 V at ss_cold and 1.359 V at ff_cold.
