# 140 GHz programmable phase shifter for IHP SG13G2

This IP sets the phase of one element of a D-band phased-array receiver. A 6-bit code selects one of 64 states at 140 GHz. Four bits drive a fine section, an artificial line of four sections whose shunt banks of switched cap_cmim units set its delay, and two bits add 90 and 180 degrees through a switched quarter-wave line and a reflective-type stage. Four npn13G2 cascode cells on one regulated rail make up the passive loss. For production test, a sequencer steps the code on a tester clock while an HBT power detector at the output reads a 140 GHz tone that the host injects, and an emitter follower takes the detector's level to the analog pin atest, so a tester reads only DC.

Every block is at transistor level on the kit's devices. Coils and line sections are lumped models with a Q of 15 at 140 GHz. The line core (the 16 switched cap_cmim units and their drivers) is drawn in Magic, and every bench of the chain simulates its extracted netlist.

```
 rfin ─┤bit180├─┤fine_line├─┤bit90├─┤gain_stage├─┬─ rfout
        RTPS     4 sections   λ/4    4 cascodes  │
          │       │            │                 └─┤detector├─┤test_buffer├─ atest
          └───────┴────────────┴── switch gates ◄── gate_rail (vgh = 1.0 V)
 code[5:0] ─┤sequencer├─ switch controls        iref ─► gate_rail master ─► every mirror
 test_en, test_full, tck, rst_n ─┘
```

## Results

Every figure below comes from the schematic (transistor-level leaf netlists, Q = 15 coil models, estimated wire loads), made by `.ci/run` on a clean clone of commit 0b22b90 on 2026-12-20, which ran `signoff run signoff/phase_shifter.toml` whole. No layout is drawn and no model is built yet, so no figure comes from an extracted layout or from the model. The tt column gives the typical corner (for the mismatch rows, the range over the 30 samples there), and Worst gives the worst value over the four corners and their samples. Rows that are not met, and parts not built, stand in signoff/pending with their reasons.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| fine_range | at least 90 deg | 99.9 | 92.8 | ff_cold | met on the schematic |
| fine_step_max | at most 12 deg | 8.27 | 8.81 | ss_cold | met on the schematic |
| fine_step_min | at least 0 deg | 2.39 | 1.68 | ss_cold | met on the schematic |
| fine_step_max_mismatch | at most 12 deg | 7.94 to 8.7 | 9.41 | ss_cold sample 1 | met on the schematic |
| fine_step_min_mismatch | at least 0 deg | 2.31 to 2.55 | 1.55 | ss_cold sample 18 | met on the schematic |
| s21_worst | at least -10 dB | -4.68 | -18.4 | ss_hot | missed on the schematic |
| s11_worst | at most -8 dB | -11.3 | -9.2 | ff_cold | met on the schematic |
| s22_worst | at most -8 dB | -12.4 | -9.57 | ff_cold | met on the schematic |
| supply_phase | at most 1.5 deg | 1.12 | 1.47 | ss_cold | met on the schematic |
| supply_gain | at most 0.3 dB | 0.092 | 0.183 | ss_cold | met on the schematic |
| detector_slope | at least 2 mV/dB | 5.41 | 2.68 | ss_hot | met on the schematic |
| power | at most 16 mW | 14.2 | 14.2 | tt | met on the schematic |
| gain_stage_stability | at least 1 | 1.11 | 1.1 | ff_cold | met on the schematic |
| gate_rail_stability | at least 45 deg | 55.5 | 52.7 | ff_cold | met on the schematic |
| turn_typical | at most 12 deg | 7.92 | 7.92 | tt | met on the schematic |
| turn_corners | at most 12 deg | 7.92 | 8.81 | ss_cold | met on the schematic |
| test_mode | at least 8 | 8 (see below) | stopped | ff_cold | 8 of 8 at tt, ss_hot and ss_cold when judged again; not measured at ff_cold |
| model_agreement | at most 3 deg |  |  |  | not measured: no model yet |
| logic_bench | at most 0 | 0 | 0 | tt | met |
| flow_setup | at least 0 ns | 4.62 | 4.62 | tt | met |
| flow_hold | at least 0 ns | 0.125 | 0.125 | tt | met |
| flow_violations | at most 0 | 0 | 0 | tt | met |
| gain_spread | at most 5 dB | 8.68 | 10.8 | ss_hot | missed on the schematic (stretch) |
| fine_range_band | at least 90 deg | 91.3 | 85.5 | ff_cold | missed on the schematic (stretch) |

In that run the testmode bench read every code 1.2 to 1.5 dB high, because its transfer deck took the tone's available power, not the power delivered at rfout, and its gain deck ran with test mode off. With both decks corrected (the current benches), the same run's sequence transients were judged again with `python3 -m phase_shifter.testmode --judge-only`: 8 of 8 codes within 0.35 dB at tt, 0.47 dB at ss_hot and 0.30 dB at ss_cold. At ff_cold the sequence transient stops at a falling edge of tck with ngspice's 'timestep too small' in the first gain cell's lower transistor, so the row has no figure there and stands in signoff/pending. No whole run of the current commit has been made yet.

The power bench also ran by hand at the other corners (`signoff sim ... power --corner C`), giving 11.4 mW at ss_hot, 10.4 mW at ss_cold and 16.5 mW at ff_cold, where the specification sets no limit.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE and Icarus (ivlng) co-simulation libraries, xschem, Magic and KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending).

From a clean clone, this builds the netlists and the logic and runs the main bench, the chain's 64 states, at the typical corner:

    make all && signoff sim signoff/phase_shifter.toml chain --corner tt

and this runs the tests of the measurement code:

    make test

`signoff run signoff/phase_shifter.toml` runs every bench at every corner, with the mismatch samples, and judges each row of the specification. `signoff run signoff/line_core.toml` checks the drawn line core (DRC, LVS and its bank ratio), and `signoff run signoff/crossings.toml` holds the cases found at the crossings of the corners. `.ci/run` builds everything, runs the tests and all three from a clean clone.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (line_core, bit90, bit180, gain_cell, gain_rail, detector, test_buffer, gate_rail) and the coil symbol |
| spice/ | coil model, fine_line, gain_stage, the analog chain rf_chain and the top level phase_shifter |
| benches/ | ngspice decks, one for each bench of the sign-off configuration, and the host's reference model |
| rtl/, verif/ | the sequencer and its self-checking testbench |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and timing script |
| layout/ | the Magic Tcl script of the line core, the marks that Magic leaves out of its GDS, the layout plot |
| python/ | measurement code: reading ngspice's output, S-parameters, phase, fine steps, turn gap, stability, slopes, test mode |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the chain, the drawn line core, the crossings), the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design failures (doc/failures), switch measurement, plots |
