# 140 GHz programmable phase shifter for IHP SG13G2

This IP sets the phase of one element of a D-band phased-array receiver. A 6-bit code selects one of 64 states at 140 GHz. Four bits drive a fine section, an artificial line of four sections whose shunt banks of switched cap_cmim units set its delay, and two bits add 90 and 180 degrees through a switched quarter-wave line and a reflective-type stage. Five npn13G2 cascode cells, their collectors on one regulated rail and their cascode bases on a second, make up the passive loss. For production test, a sequencer steps the code on a tester clock while an HBT power detector at the output reads a 140 GHz tone that the host injects, and an emitter follower takes the detector's level to the analog pin atest, so a tester reads only DC.

Every block is at transistor level on the kit's devices. Coils and line sections are lumped models with a Q of 15 at 140 GHz. The line core (the 16 switched cap_cmim units and their drivers) is drawn in Magic, and every bench of the chain simulates its extracted netlist.

```
 rfin ─┤bit180├─┤fine_line├─┤bit90├─┤gain_stage├─┬─ rfout
        RTPS     4 sections   λ/4    5 cascodes  │
          │       │            │                 └─┤detector├─┤test_buffer├─ atest
          └───────┴────────────┴── switch gates ◄── gate_rail (vgh = 1.0 V)
 code[5:0] ─┤sequencer├─ switch controls        iref ─► gate_rail master ─► every mirror
 test_en, test_full, tck, rst_n ─┘
```

## Results

Every row below comes from the clean-clone `.ci/run` of commit 79b5b9c, which took 22 minutes on 8 cores and ended with SIGNOFF OPEN on the crossings and on the chain (test_mode pending) and SIGNOFF PASS on the line core. Figures were taken on the schematic leaves with the extracted line core (rfmode=1 on every switch), which signoff reports as "on the schematic" because the other leaves are not drawn. model_agreement compares the Verilog-A model, built from each block's own runs, with that chain. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| fine_range | at least 90 deg | 95.5 | 91.2 | ss_hot | met |
| fine_step_max | at most 12 deg | 8.34 | 8.84 | ss_cold | met |
| fine_step_min | at least 0 deg | 2.08 | 2.08 | tt | met |
| fine_step_max_mismatch | at most 12 deg | | 9.44 | ss_cold, sample 16 | met in all 120 samples |
| fine_step_min_mismatch | at least 0 deg | | 1.44 | tt, sample 16 | met in all 120 samples |
| s21_worst | at least -10 dB | +15.8 | -7.41 | ss_hot | met (-2.93 at ss_cold, +20.8 at ff_cold) |
| s11_worst | at most -8 dB | -12.1 | -9.58 | ff_cold | met |
| s22_worst | at most -8 dB | -12.4 | -10.1 | ss_hot | met |
| turn_typical, turn_corners | at most 12 deg | 8.34 | 8.74 | ss_cold | met |
| supply_phase | at most 1.5 deg | 0.31 | 0.71 | ss_hot | met (vcc step 0.43 deg at ss_hot) |
| supply_gain | at most 0.3 dB | 0.022 | 0.062 | ss_hot | met |
| detector_slope | at least 2 mV/dB | 5.24 | 3.41 | ss_hot | met |
| power | at most 16 mW | 15.35 | | tt | met |
| gain_stage_stability | at least 1 | 1.095 | 1.091 | ff_cold | met |
| gate_rail_stability | at least 45 deg | 53.5 | 47.3 | ff_cold | met |
| test_mode | at least 8 | | 3 | ss_cold | missed, pending (5 of 8 at ss_hot, 8 of 8 at ff_cold, no figure at tt) |
| model_agreement | at most 3 deg | 0.0005 | 0.0008 | ff_cold | met (model against the chain) |
| logic_bench, flow_setup, flow_hold, flow_violations | | 0, 4.62 ns, 0.125 ns, 0 | | | met |
| gain_spread (stretch) | at most 5 dB | 10.4 | 12.9 | ss_cold | missed |
| fine_range_band (stretch) | at least 90 deg | 89.5 | 84.8 | ss_hot | missed |

The project's own rows beside the locked ones, in the same run, are gate_rail_startup (vgh at least 0.991 V, at ss_cold, 3 us after a 200 ns vdd ramp), regulator_stability (52.1 deg at ff_cold to 86.2 at ss_hot), gain_rail_startup (the gain stage's rail and vcas within 0.4 uV of their operating points after 200 ns and 1 ms vcc ramps at every corner), gain_rail_headroom (at least 47.1 mV over 120 samples), gain_rail_supply_step (at most 0.047 dB over 120 samples), gain_stage_kick (the stage's ringing after a kick into its rails, at most 0.0021 of its first swing), atest_read_delay (0.072 to 0.098 us against 0.2 us), model_turn (the model's turn gap, 7.7 to 8.8 deg against 12 deg) and model_sweep (the full test on the model reads 64 of 64 codes within 1 dB at every corner, with 48 to 58 of them below the detector's range of -20 dBm; the record of the sweep in doc/ gives every code). In the quick test the tone steps chose -21, -27 and -48 dBm at ss_hot, ss_cold and ff_cold (none at tt, where the tone deck's operating point fails), and the code with the most gain read 4.7, 1.3 and 7.8 dB below the gain stage's output 1 dB compression point there. The drawn core passes DRC and LVS and meets its bank ratio row, and takes 11,504 um2. The crossings configuration runs the chain at three crossings of the corners, where the fine range (76.5 to 86.1 deg) and the turn gap (15.6 deg at ss_hot_pbcs) stay pending. Every block's short bench was also run at six crossings on commit 3b7a65b, and every other figure there meets its limit. Three changes to the line, each drawn and extracted, did not bring ss_hot_pbcs to 90 deg, and the combination that does costs 8.2 dB in the worst state at ss_hot. The crossings record in doc/ gives every run.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE and Icarus (ivlng) co-simulation libraries, xschem, Magic and KLayout, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending).

From a clean clone, this builds the netlists and the logic and runs the main bench, the chain's 64 states, at the typical corner:

    make all && signoff sim signoff/phase_shifter.toml chain --corner tt

and this runs the tests of the measurement and model-building code:

    make test

`make touchstone` writes the 64 states as Touchstone files in build/touchstone/tt, from a fresh chain run at tt (`CORNER=` picks another corner, and `CHAIN=` a chain bench's run folder in place of a fresh run). After a whole run, `make datasheet` writes the state table and the plots of the datasheet and `make model-sweep` the record of the 64-code sweep on the model, each naming the run given as `RUN_NAME=`.

`signoff run signoff/phase_shifter.toml` runs every bench at every corner, with the mismatch samples, and judges each row of the specification. `signoff run signoff/line_core.toml` checks the drawn line core (DRC, LVS and its bank ratio), and `signoff run signoff/crossings.toml` holds the cases found at the crossings of the corners. `.ci/run` builds everything, runs the tests and all three from a clean clone. In the run above it took 22 minutes on 8 cores, and the phase_shifter configuration's spec check took 18 minutes. The test-mode bench, the longest, ran 10 to 11 minutes a corner (0.2 minutes at tt, where its tone deck's operating point fails), starting 8 minutes into the configuration's run, once the chain bench and the fine bench's 120 mismatch runs (0.2 to 1.5 minutes each), which signoff starts first, had run. The model bench ran 1.9 to 4.1 minutes a corner, the supply bench 6.1 minutes at ss_hot, and every other bench at most 2 minutes a run. The clean-clone run of 429121e, with the same benches but the test buffer's, took 29 minutes, and earlier runs of the same test-mode bench took 24 to 32 minutes in all: the machine's speed moves the whole run by several minutes, so the 30-minute aim holds only with that margin. The `.ci/run` of 7af4fbd, before the model bench, held to two cores of this machine (`taskset -c 0,1`, which signoff reads as two cores), took 81 minutes.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (line_core, bit90, bit180, gain_cell, gain_rail, detector, test_buffer, gate_rail) and the coil symbol |
| spice/ | coil model, fine_line, gain_stage, the analog chain rf_chain and the top level phase_shifter |
| benches/ | ngspice decks, one for each bench of the sign-off configuration, and the host's reference model |
| rtl/, verif/ | the sequencer, its self-checking testbench and the full test that the model's sweep reads |
| model/ | the Verilog-A blocks of the model, which the model bench fills with each block's Y-parameters at 140 GHz |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and timing script |
| layout/ | the Magic Tcl script of the line core, the marks that Magic leaves out of its GDS, the layout plot |
| python/ | measurement code (ngspice's output, S-parameters, phase, fine steps, turn gap, stability, slopes, test mode), the model's tables and cascade, the datasheet's tables and plots, Touchstone files |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the chain, the drawn line core, the crossings), the locked limits and the pending list |
| doc/ | datasheet, the model's 64-code sweep, design review, crossings, design failures (doc/failures), switch measurement, plots |
