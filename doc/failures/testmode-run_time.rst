Test-mode bench the longest of the run
======================================

In the clean-clone CI run of 8e6e0c7 the testmode bench took 28 to 39 min a corner, the longest of all benches: the tone steps ran from -54 dBm up, 1.8 ns of the chain at 0.25 ps steps each, 6 to 13 of them (11 min at ss_hot), and the sequence transient took 20 to 26 min.

The tone runs now start one level below the first at which the chain's AC gain at code 0 puts rfout inside the detector's range, and step up from there, or down while their lowest level still reads in range.
The first two levels run side by side, each in a folder of its own, beside the detector-transfer, pin, one-hot and compression decks, which need nothing of the chain's gain deck.
Every lower level reads lower still, since the chain is linear there and the detector's transfer rises with power, so the levels run show the level that the host keeps when it steps up from the first: single runs at the four corners chose the same levels as the CI run (-39, -18, -30 and -51 dBm) in 2 or 3 runs, and read the same errors (0.20, 0.69, 0.51 and 0.23 dB).
The transient decks of the test mode now solve with KLU: a 6 ns piece of the sequence at ss_hot took 173 s against 227 s, and a 9 ns piece read code 0 the same to seven digits.
The one-hot deck stopped with 'timestep too small' at ss_cold under KLU and keeps the default solver, and the detector bench, a smaller circuit, ran no faster under KLU and keeps it too.
The sequence transient, 37 ns of the whole chain at 0.25 ps steps, keeps its 4 ns a code, which code 32 needs to settle at ss_cold, but now runs in two parts side by side, each from reset.
The first reads codes 0 to 3 and stops at 21 ns. The second steps the sequencer past the first three codes on tck edges 0.3 ns apart as the tone comes on at 4 ns, applies the fourth on the tester clock at 5 ns, and reads the last four by 25 ns, so each code read follows a whole tester cycle of the one before, as in one run.
Fast edges 0.5 ns apart before the tone came on stopped that part at tt with 'timestep too small' at the second of them, in a gain cell's HBT, under gear and without KLU as well; with the tone on the same codes ran through.
The longest part is then 25 ns instead of 37 ns, for 38 ns of tone-on simulation against 33 ns in one run.

Single runs of the two-part sequence at the four corners (beside each other, before the tone levels ran side by side) read 8 of 8 codes at every corner.
The first part's readings matched the one run to 0.001 dB, but the second part's codes read lower: at ss_hot codes 32, 47, 48 and 63 by 0.10, 0.27, 0.04 and 0.17 dB, and at tt by 0.05, 0.09, 0.02 and 0.04 dB.
The detector's level keeps rising for tens of nanoseconds after the tone comes on, and those codes have had 12 ns less of it: at ss_hot code 31 rose 17% less over the tone-off level (0.8 dB) when read after 5 ns of tone than after 17 ns, each 3 to 4 ns after its own edge.
The largest reading error is now 0.78 dB (ss_hot, code 32) against 0.69 dB in one run; the tolerance is 1 dB.
