State loops killed for memory
=============================

In the clean-clone CI run of f1bcdbc, the supply bench at tt ended with ngspice killed (exit code -9), so supply_phase and supply_gain had no figure there and the configuration failed.
Each sp analysis in a loop of ngspice's control language leaves a plot that holds every node of the circuit, and on the extracted line core a state takes about 30 MB: a single run of the supply bench at tt, which runs 192 states, grew to 8.2 GB (measured with /usr/bin/time), and the chain and fine benches, 64 states each, to about 2 GB a run, while signoff runs many of them side by side.
The chain, fine, supply and test-mode gain decks now destroy each analysis's plot once its S-parameters are written; the supply bench at tt then peaks near 110 MB and takes 2 min 48 s instead of 4 min 16 s and reads 0.188 deg and 0.031 dB there.
