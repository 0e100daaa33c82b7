Operating points of the chain by gmin stepping in every state
=============================================================

In the clean-clone CI run of 8e6e0c7 the fine bench took 1.3 to 2.8 min a run over its 120 mismatch runs, 196 core-minutes, and held up every bench that signoff starts after it: each of its 64 states solved the chain's operating point by gmin stepping from a cold start, about 300 Newton iterations, against a few for the S-parameters.
Newton's first attempt fails from a cold start: the gain stage, the detector and the gate rail with its host reference each fail alone, and the regulators' loops need a start near their operating point.
Options of the solver did not cut the iterations (eight states of a fine run at tt): gminfactor from 3 to 1000, gminsteps from 1 to 10, source stepping, gshunt, gmin=1e-10, and KLU, which took four times the iterations.
Fixed nodesets do not serve either: a start 20 mV off the regulators' operating point already fails, and their nodes move by more than that between corners and samples.

The chain, fine, supply and test-mode gain decks now solve their first state by gmin stepping as before, set nodesets on the bias input and the 17 nodes of the two regulators to the voltages found, and reset the circuit, which keeps its mismatch sample.
Each later state then converges by Newton alone in about 20 iterations at tt, ss_cold and ff_cold; single runs of the chain bench took 26 to 28 s of ngspice there, and a fine run 28 s at tt against 77 to 81 s in the CI run, with every figure within 1e-5 of that run.
At ss_hot (85 C) the first attempt still failed in every state, with ngspice reporting NaN in its temperature limiting, and the decks skipped it there (option noopiter), so a fine run took 2.3 min at ss_hot in the clean-clone CI run of 595ee74 against 0.4 min at the other corners, about 70 of the roughly 300 core-minutes that the phase_shifter configuration kept its 8 cores busy for.
The cause first given here, the self-heating of the disabled detector's and test buffer's HBTs, did not hold when tested on a fine deck of the ss_hot run (four states, sample 1): with self-heating off in those three HBTs, and in every HBT, every state still fell back on gmin stepping.
Cutting the chain down showed that the gain stage alone and the detector alone each make the attempt fail at 85 C; the line, the bits and the gate rail without them converge by Newton in a few iterations; the whole chain fails from 40 C up, the detector alone from between 60 and 85 C.
Neither did these help at 85 C: nodesets on all 399 nodes of the chain, itl1 up to 500, itl2 from 15 to 100, gmin of 1e-9 and 1e-10, reltol=1e-3, gminfactor 100 and 1e4, spice3 gmin stepping with 2 to 5 steps (it fell through to source stepping, 50 times slower), and a pull-down on the disabled detector's switched supply (a scratch change to its netlist).
What the fix below changes is where Newton starts each HBT: ngspice's VBIC model starts its base-emitter junction forward at the critical voltage, and its base-collector junction reversed by as much, whatever the nodesets say.
Started off instead (the instance flag off, set by `alter` after the reset, so that Newton starts those junctions at 0 V), the HBTs let sample 1 converge by Newton alone, but in samples 2 to 8 the node between each cascode's two HBTs then floated and the attempt still failed; with that node of each of the four gain cells added to the nodesets, all eight samples of a run at ss_hot converged by Newton alone, and so did the chain deck.
At -40 C the off start failed in the nominal chain deck at ss_cold (every state fell back on gmin stepping), while the junctions' start serves at tt, ss_cold and ff_cold, so chain_start.ngs reads the temperature before its reset (after it ngspice reads -273.15 C until the next analysis) and starts the HBTs off only above 60 C (benches/hbt_start.ngs).
With this, one fine run at ss_hot took 0.36 min, the chain deck 0.33 min against 2.1 and the supply deck 0.8 min against 4.5 to 9.2 in the CI run of 595ee74; every figure of the eight fine runs, the chain and the supply decks at the four corners is within 2e-5 of that run.
ngspice crashed (segmentation fault) on `unset noopiter`, and on a `reset` inside an `if` of a sourced script, so chain_start.ngs branches on the temperature before its reset and after it, never around it.
