# 140 GHz programmable phase shifter for IHP SG13G2

This IP sets the phase of one element of a D-band phased-array receiver. A 6-bit code selects one of 64 states at 140 GHz. Four bits drive a fine section, an artificial line of four sections whose shunt banks of switched cap_cmim units set its delay, and two bits add 90 and 180 degrees through a switched quarter-wave line and a reflective-type stage. Two npn13G2 cascode cells make up the passive loss. For production test, a sequencer steps the code on a tester clock while an HBT power detector at the output reads a 140 GHz tone that the host injects, and an emitter follower takes the detector's level to the analog pin atest, so a tester reads only DC.

Every block is at transistor level on the kit's devices. Coils and line sections are lumped models with a Q of 15 at 140 GHz.

```
 rfin ─┤bit180├─┤fine_line├─┤bit90├─┤gain_stage├─┬─ rfout
        RTPS     4 sections   λ/4    2 cascodes  │
          │       │            │                 └─┤detector├─┤test_buffer├─ atest
          └───────┴────────────┴── switch gates ◄── gate_rail (vgh = 1.0 V)
 code[5:0] ─┤sequencer├─ switch controls        iref ─► gate_rail master ─► every mirror
 test_en, test_full, tck, rst_n ─┘
```

## Results

RESULTS_TABLE

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE and Icarus (ivlng) co-simulation libraries, xschem, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending).

From a clean clone, this builds the netlists and the logic and runs the main bench, the chain's 64 states, at the typical corner:

    make all && signoff sim signoff/phase_shifter.toml chain --corner tt

and this runs the tests of the measurement code:

    make test

`signoff run signoff/phase_shifter.toml` runs every bench at every corner, with the mismatch samples, and judges each row of the specification. `.ci/run` does all of this from a clean clone.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (line_core, bit90, bit180, gain_cell, detector, test_buffer, gate_rail) and the coil symbol |
| spice/ | coil model, fine_line, gain_stage, the analog chain rf_chain and the top level phase_shifter |
| benches/ | ngspice decks, one for each bench of the sign-off configuration, and the host's reference model |
| rtl/, verif/ | the sequencer and its self-checking testbench |
| flow/ | the sequencer through the stock OpenROAD flow, its constraints and timing script |
| python/ | measurement code: reading ngspice's output, S-parameters, phase, fine steps, turn gap, stability, slopes, test mode |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures (doc/failures), switch measurement, plots |
