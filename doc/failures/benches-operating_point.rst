Operating points of the chain by gmin stepping in every state
=============================================================

In the clean-clone CI run of 8e6e0c7 the fine bench took 1.3 to 2.8 min a run over its 120 mismatch runs, 196 core-minutes, and held up every bench that signoff starts after it: each of its 64 states solved the chain's operating point by gmin stepping from a cold start, about 300 Newton iterations, against a few for the S-parameters.
Newton's first attempt fails from a cold start: the gain stage, the detector and the gate rail with its host reference each fail alone, and the regulators' loops need a start near their operating point.
Options of the solver did not cut the iterations (eight states of a fine run at tt): gminfactor from 3 to 1000, gminsteps from 1 to 10, source stepping, gshunt, gmin=1e-10, and KLU, which took four times the iterations.
Fixed nodesets do not serve either: a start 20 mV off the regulators' operating point already fails, and their nodes move by more than that between corners and samples.

The chain, fine, supply and test-mode gain decks now solve their first state by gmin stepping as before, set nodesets on the bias input and the 17 nodes of the two regulators to the voltages found, and reset the circuit, which keeps its mismatch sample.
Each later state then converges by Newton alone in about 20 iterations at tt, ss_cold and ff_cold; single runs of the chain bench took 26 to 28 s of ngspice there, and a fine run 28 s at tt against 77 to 81 s in the CI run, with every figure within 1e-5 of that run.
At ss_hot (85 C) the first attempt still fails, with ngspice reporting NaN in its temperature limiting: the three HBTs of the detector and the test buffer are off in normal operation, and a scratch copy of the chain with their self-heating switched off converged in 36 iterations there, which shows the cause but is no fix, since the models are the kit's.
Gmin stepping after that failed attempt, with the nodesets in place, took twice as long as before, so at 85 C the decks skip the first attempt in every state as before, and ss_hot gains nothing.
ngspice crashed (segmentation fault) on `unset noopiter`, and on a `reset` inside an `if` of a sourced script, so the decks hold the branch on the temperature and the script holds no branch.
