Fine range short at ff_cold
===========================

A sizing with 32 um switches gave 96 degrees at tt and 97 degrees at ss_hot, but only 89 degrees at ff_cold in the flat sizing deck of the line (ideal gate levels, ff_cold), because the cap_bcs section shrinks every unit capacitor and the line's total capacitance with it.
The range therefore binds at ff_cold rather than at ss_hot, and the switch was narrowed to 28 um, which raises the unit ratio and gives 94.6 degrees at ff_cold.
