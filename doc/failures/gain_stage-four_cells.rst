Four-cell stage short of gain at ss_hot
=======================================

The stage was fixed on a numpy model of cascode cells between Q = 15 matches, each cell's two-port taken from ngspice at its own corner current with the kit's capacitors and feeds, with every return loss held at -10 dB and mu at 1.06 at all four corners.
Three cells reached 9.7 dB at ss_hot with two units a cell and 12.9 dB with the cells' bias raised toward ss_hot, and four cells with that bias reached 17.9 dB there (46.8 dB at ff_cold), so four cells were built.
The built stage gives 14.7 dB at ss_hot alone and 13.2 dB loaded by the detector and the test buffer (gain_stage bench), 52.6 dB at ff_cold, with each cell at 2.35 mA at ss_hot and 1.9 mA at ff_cold and mu of at least 1.07.
The model had no wiring loads, feed losses or rail impedance, which took most of the 3 dB between it and the built stage.

With the line sized on the drawn core the passive blocks lose 26.6 dB in the worst state at ss_hot, so with the stage of commit cfd7055 the chain's worst state read -13.0 dB there, and with the last version of the stage (output match re-tuned, 15.5 dB loaded at ss_hot) -11.2 dB, against the specification's -10 dB (chain bench, extracted core, commit fef0403). The row stays on the pending list.

================================================ ===============================
Attempt                                          Worst state at ss_hot
================================================ ===============================
two cells matched to 50 ohm each (first cut)     -18.4 dB (schematic core)
three cells, one match, bias rising to ss_hot    about -17 dB (model stage gain)
four cells, one match, bias rising to ss_hot     -11.2 dB (built, extracted core)
================================================ ===============================

The extracted core costs about 2.5 dB at ss_hot against the schematic core at equal range, and bit90's centring for the crossings about 0.4 dB. The stage's gain spread from ss_hot to ff_cold is 38 dB, so more gain at ss_hot from more cells also means more at ff_cold, where mu already stands at 1.07.

The stage was later rebuilt with five cells on a split supply and a lighter detector tap (Gain at ss_hot), and the worst state now meets the row at every corner.
