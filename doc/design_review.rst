Design review
=============

The plan was reviewed before any circuit was built, by reviewers who had only the specification and the plan.
They worked concrete cases by hand and with small numeric models, and reported only faults that they could show.
A second review of the plan added three cases (13 to 15), and a review of the plan's growth to a multi-cell gain stage added G1 to G4. The four-cell stage, the gate rail's new reference leg, the line resized on the drawn core and the recentred bit90 then had their own review by a reviewer with no part in them, with ngspice runs at the corners, at crossings and with 30 mismatch samples (23 to 27). A last review, of the gain rail's start-up device alone, gave cases 28 and 29 and closed 25. The review of the four-cell stage found the gate rail change sound at no load, at 1 uA and at full load at every corner it ran, the stage stable at ff_cold with passives wcs (mu 1.076), and the supply rows met at ss_hot and ss_cold (0.70 and 0.52 deg). Four later departures from the plan, bit180's loads without parallel coils, bit90 as a switched tee, the gain cell's regulated cascode base and the four-unit iref master, had their own review by a reviewer who had no part in them, with single-threaded ngspice runs on the schematics at the four corners and at crossings of them (16 to 22). That review found the bit180 change sound at every corner and crossing it ran.
The table gives each failing case, its severity, the fix or the reason for none, and the row or run that covers it.
Rows are those of the specification's sign-off configuration; "bench" names a bench of that configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vgh was set by a fixed iref through an rppd resistor, so it followed the resistor's corner spread. At the slow corners the regulator sat in dropout, vgh followed vdd, and a 60 mV step moved the fine line by up to 5 degrees.
     - serious
     - The host makes iref as its bandgap voltage across an rppd resistor, and the gate rail turns it back into vgh = 1.0 V through rppd and a 1:3 ratio of rppd units, so vgh depends on resistor ratios only. The error amplifier's input sits near 0.33 V.
     - supply_phase, supply_gain and gate_rail_stability at every corner; the gate_rail bench prints vgh and its headroom
   * - 2
     - With Ron Coff of 300 to 400 fs, an on/off ratio of 2 gives each on unit a Q near 3.6, and the plan's line reached 77 degrees at tt and 64 at ss_hot while losing 11 to 13 dB.
     - serious
     - The unit switch was measured first (Switch measurement, in this manual) and the line sized from it, with a ratio near 1.7 and a budget of -12 dB at tt for code 15.
     - fine_range at every corner; the switch record
   * - 3
     - One cascode cell gives at most about 8.4 dB at ss_hot with K above 1, so the worst state of the chain came to -12 to -17 dB there.
     - serious
     - The gain stage has two identical cascode cells, about 12 mW in all.
     - s21_worst at every corner, power
   * - 4
     - With coarse errors of +10 and -8 degrees a 90 degree fine range left an 18 degree hole in the turn at the worst corner, and the turn row ran at tt only.
     - major
     - A second turn row holds the 12 degree gap at every corner, with the coarse bits budgeted at +-6 degrees and the fine range at 95 degrees.
     - turn_typical, turn_corners
   * - 5
     - A transmission gate cannot settle a tester pin of tens of pF in one tester cycle, and from 1.08 V at ss_cold it passes no level near 0.5 V.
     - major
     - An emitter follower in the vcc domain, enabled by test_en, drives atest. The transient is judged at the detector output and the pin path at DC under 20 pF and 1 Mohm.
     - test_mode at every corner
   * - 6
     - The fine steps depend on the standing wave that bit90 sets, which changes with code[4], and the mismatch bench ran with the coarse bits at 0 only.
     - major
     - The fine bench runs the 16 fine codes under each of the four coarse states, and bit90's input reflection is budgeted under 0.2.
     - fine_step_max_mismatch, fine_step_min_mismatch
   * - 7
     - The model's single-frequency Y two-ports hold negative capacitances, so a transient of the 64-code sweep would diverge.
     - major
     - The 64-code sweep cascades each code's complex gain from the model's tables at DC and feeds the detector's transfer with it. The two-ports serve AC only.
     - model_agreement at every corner and the model bench's full-test sweep (model_sweep) in the clean-clone run of commit 84e8e2f; the built tables do hold negative capacitances (bit180's c11 is -10.9 fF at tt), and the sweep takes each code's gain from the model's AC run at 140 GHz, with no transient
   * - 8
     - The lumped branch-line hybrid loses about 1.3 dB a pass with Q = 15 coils, so bit180 loses 5.4 to 6.4 dB.
     - major
     - Budget of -5.5 dB at tt and -6.5 dB at the worst corner, with the hybrid's capacitors tuned for equal loss in both states.
     - s21_worst
   * - 9
     - At ss_cold the lower transistor of a cascode has at most 0.45 V, and at ff_cold the bare cascode has K below 1 near 100 to 140 GHz.
     - major
     - The cascode base comes from vcc through a decoupled resistor that drops under 30 mV, and stabilisation is placed across the output.
     - gain_stage_stability at every corner; the gain_stage bench prints the lower transistor's Vce
   * - 10
     - Through a realistic coupling capacitor an emitter-follower detector gives only 0.3 to 0.8 mV/dB at -20 dBm.
     - major
     - The rectified change is amplified by a resistor ratio and referred to a matched replica that carries no RF.
     - detector_slope at every corner
   * - 11
     - bit180 loses the same in both states, so a stuck 180 degree control moves the detector reading by well under 1 dB and the amplitude-only test passes the part.
     - minor
     - None in this mode. The datasheet states the limit, and a phase-aware test mode is left for later.
     - none
   * - 12
     - The plan said a 60 mV gate step moves the gain by 0.5 dB. It moves it by 0.15 to 0.26 dB but the phase at code 15 by 3.4 to 4.4 degrees, so phase binds.
     - minor
     - The reasoning was corrected. The fix of case 1 stands.
     - supply_phase
   * - 13
     - A top level that connects the sequencer's fine outputs to the line in reverse order passes every row: the AC benches set the switch controls directly, the logic bench sees only the sequencer, and fine codes 0 and 15 read the same reversed. The same holds for swapped coarse bits.
     - major
     - The testmode bench passes the six one-hot codes through the sequencer with test_en low and requires each switch control of the chain to carry exactly the bit that the chain bench applies for that code.
     - test_mode (its one-hot part, printed as onehot_errors); a run of that part at tt with ctl1 and ctl2 crossed at the top level counted 4 errors, and 0 without the crossing
   * - 14
     - The tester cannot know the zero level of atest. A 1 mV offset between detector and replica, amplified by the resistor ratio, is as large as the signal of the weakest state, and the bench used a transfer with no offset.
     - major
     - The test procedure takes a tone-off reading with test_en high before the first tck edge, and each code is judged by its difference from that reading. The testmode bench does the same.
     - test_mode
   * - 15
     - Magic writes the extracted switch without rfmode=1, so the kit's default of rfmode=0 applies, and every binding row taken on the extracted core would run on switches without their gate and substrate networks.
     - major
     - Magic's netlist kept rfmode=1 on 8 of the 16 switches only. The build sets rfmode=1 on every finger of every extracted switch, checks their total width against the schematic's and fails otherwise, and every bench of the chain runs on that netlist.
     - the build (make extracted) and every fine row; at tt the chain gave 96.6 deg of fine range with rfmode=1 on every switch, 83.9 deg and a step of -7.0 deg with Magic's netlist, and 72.8 deg with none
   * - 16
     - The gain cell's cascode-base regulator had 23 degrees of phase margin at ff_cold (42 at tt), found with a Tian probe at the base of its amplifier, and a 20 uA step into the cascode base rang at a damping ratio near 0.2.
     - major
     - The per-cell regulator is gone: the four cells' collectors, cascode bases and bias hang on one regulated rail, whose loop has its own bench and row.
     - regulator_stability at every corner (regulator bench)
   * - 17
     - bit90's phase follows the cap_cmim corner through its 19.7 fF middle capacitor, from 83.9 to 92.5 degrees at tt. At the crossing ss_hot with cap bcs the chain's turn gap is 17.0 degrees against 12.
     - major
     - bit90 is centred near 95 degrees at tt (89 degrees at cap bcs), which holds the turn gap under 10 degrees at every corner and crossing on the schematic core. On the extracted core the line itself is short there, so the turn gap at ss_hot with cap bcs is 14.4 degrees.
     - turn_corners; turn_crossings in the crossings configuration (pending)
   * - 18
     - The fine range misses 90 degrees at three crossings: 81.9 (ss_hot with cap bcs), 86.4 (ss_cold with cap bcs) and 87.5 degrees (ff at 85 C and low supplies).
     - major
     - Not fixed. The range scales with cap_cmim by about 21% between cap bcs and wcs, and 90 degrees at ss_hot with cap bcs needs about 15% more range at every corner, about 5 dB more loss at ss_hot, where the worst-state S21 already binds.
     - fine_range_crossings in the crossings configuration (pending)
   * - 19
     - The gate rail's copy of iref has 0.455 V across it against the master's 0.98 V at ss_cold, so vref is 2.5% low and vgh is 0.959 V at full load. Its drain also follows vdd, which is about half of the vdd share of supply_phase (1.475 degrees at ss_cold against 1.5).
     - minor
     - The reference leg hangs on the sense line: a copy of iref pulls its current through rref from vgh and the loop holds its drain at vgh / 3, so it no longer follows vdd. vgh moves by 4.9 to 8.0 mV for a 60 mV vdd step against 10.6 to 13.1 mV before, and the decoupling was doubled to hold the phase margin.
     - supply_phase, gate_rail_stability and gate_rail_startup at every corner
   * - 20
     - The test buffer's iref copy is switched at its source and runs in triode at ss_cold in test mode (0.175 V across it against 0.226 V), so the follower's current is 26% low and depends on the signal level.
     - minor
     - The copy is switched at its gate, so its whole drain voltage is left for saturation (88 uA at a 1.0 V detector level at ss_cold with cap bcs, against 71 uA).
     - test_mode; the test_buffer bench prints the copy's current
   * - 21
     - The iref pin now sits at 0.86 to 0.98 V, and the benches model the host with an ideal current copy, so the host's compliance is never checked.
     - minor
     - The datasheet states the pin voltage the host must allow.
     - none (datasheet)
   * - 22
     - The power bench gives 14.2 mW at tt against the plan's budget of under 13 mW, because each cell's regulator and bias take about 0.5 mA.
     - minor
     - The four-cell stage and its rail take 9.7 mA from vcc at tt, and the power bench gives 15.0 mW there, under the 16 mW limit.
     - power
   * - G1
     - Three cells give 12.6 to 14.8 dB at ss_hot once every return loss holds at every corner, so the worst state lands at -9.6 to -11.8 dB, and cells mirrored from iref run 10% low at ss_hot.
     - serious
     - Four cells on one rail, matched as one stage, whose bias rises toward ss_hot (2.35 mA a cell at ss_hot, 1.9 mA at ff_cold). The line was resized on the drawn core instead of gaining the 0.5 dB the schematic sweep promised, because the drains' wiring costs about 2.5 dB at equal range.
     - s21_worst at every corner (pending: -11.2 dB at ss_hot with the last stage, commit fef0403); the gain_stage bench prints each cell's current
   * - G2
     - A 60 mV vcc step moves three unregulated cells by 2.2 to 5.2 degrees and up to 0.77 dB at ss_hot.
     - serious
     - One regulated rail in the vcc domain for every collector, cascode base and bias, about 1.34 V from 1.425 V, with its own loop row.
     - supply_phase and supply_gain at every corner; regulator_stability
   * - G3
     - Lowering the cell current does not stabilise a cascode at ff_cold; a shunt that makes k above 1 there costs 2.3 dB a cell at ss_hot.
     - major
     - Each collector is loaded by an rppd shunt to the rail, and the last by an rsil whose coefficients load ff_cold most. The bench runs at the cells' own corner currents and prints each cell's k beside the stage's mu.
     - gain_stage_stability at every corner
   * - G4
     - No single test tone fits both ends: the worst quick code at ss_hot needs at least -11 dBm, and the best at ff_cold at most -29 dBm.
     - serious
     - The test procedure sets the tone for each part: from -54 dBm in 3 dB steps until code 0 reads inside the detector's range, and the eight codes are read at that level. The testmode bench does the same at every corner and prints the last cell's output power at the largest-gain code beside its 1 dB compression point.
     - test_mode at every corner
   * - 23
     - The four-cell stage misses its own goal: the worst state reads -13.0 dB at ss_hot against the -9 dB budget, and the stage's gain spreads from 13.2 to 16.0 dB over 30 mismatch samples there (sigma 0.81 dB).
     - serious
     - None yet. More gain at ss_hot needs more cells or more current there, and every dB added there adds about as much at ff_cold, where the stage already gives 52.6 dB with mu at 1.07.
     - s21_worst (pending); the review's chain run at ss_hot and its loop-step bench with 30 samples
   * - 24
     - With code 0 placed at -20 to -17 dBm at rfout, the fine-code-15 quick codes read -30 to -31 dBm at ss_hot, where the detector rises only 1.1 to 1.4 mV above tone-off (about 0.3 mV/dB), so a 0.3 mV offset at the tester is a 1 dB misreading. The bench passes only because its devices are silent.
     - major
     - Not fixed. Placing code 0 near the top of the range runs the best code into the last cell's compression (-5.6 dBm at ff_cold), because the quick codes span about 13 dB against the detector's 15 dB. Reading the fine-code-15 codes at a second tone about 11 dB higher would fix it.
     - test_mode (the review's detector deck at ss_hot: 1.03072 V off, 1.03183 V at -31 dBm, 1.04146 V at -20 dBm); pending
   * - 25
     - The gain stage's rail has its reference leg on the rail and no start-up row. With vcc and vdd ramped from 0 in 200 ns at ss_cold it starts after 2.4 us, 28 of 30 mismatch samples are still at 0 V at 2 us, and a 20 mV offset forced into its amplifier holds it at 0 V for 10 us.
     - major
     - A start-up device (MST, held off through MSE once the rail is up) pulls the pass gate down while the rail is low. A review of it by a reviewer with no part in it found the rail started in every case it ran: 200 ns, 10 us and 1 ms vcc ramps at tt, ss_hot, ss_cold and ff_cold, the host reference arriving 20 us after vcc, a 20 mV offset of either sign at the amplifier's reference input, 30 mismatch samples at ss_cold and at ss_hot, and a 5 us brown-out to 0.6 V. Once up, MST carries under 0.3 pA at every corner, also with vcc 60 mV low, and removing it moves the rail's 60 mV supply step by under 1 nV.
     - gain_rail_startup (regulator bench: 200 ns and 1 ms ramps); the review's start-up decks and its regulator runs with 30 samples at ss_cold and ss_hot
   * - 26
     - Under mismatch the rail's set point reaches 50 mV of headroom at ss_hot (36 mV at ss_cold), where one sample's loop gain falls to 3.9 dB and a 60 mV vcc step moves the stage by 0.199 dB. No limit was broken in 30 samples.
     - minor
     - Not fixed. Lowering the rail's target by about 25 mV, or a tighter reference copy, would keep it out of dropout.
     - supply_gain; the review's regulator runs with 30 samples
   * - 27
     - Stale records: a pending row named the removed cascode-base regulator, the crossing figures came from the two-cell stage, and the README described two cells.
     - minor
     - The pending list, the crossings record and the README were brought up to date.
     - this manual
   * - 28
     - The regulator bench ramped vcc alone, in 200 ns, with the host reference on from the start, so no check held a slow ramp.
     - minor
     - The bench runs a second transient with a 1 ms vcc ramp, and gain_rail_startup takes the larger of the two start errors.
     - gain_rail_startup
   * - 29
     - The rail's dropout under mismatch (case 26) shown again on the review's worst sample at ss_hot: 4.4 dB of loop gain, and a 60 mV vcc step moves the rail by 6.56 mV against 1.48 mV at the nominal sample. The supply bench was not run on that sample.
     - minor
     - Not fixed, as case 26.
     - the review's regulator runs with 30 samples at ss_hot (sample 2); gain_rail_dropout (pending)

Review of the stage rebuilt for least passive loss
--------------------------------------------------

A review of the four-cell stage with ngspice runs on its netlists at ss_hot (R1 to R5) found it limited by its passives, not by the device. The stage was then rebuilt. Before it was built, a reviewer with no part in it worked the changed plan through with one-cell and regulator decks at ss_hot, ss_cold and ff_cold (P1 to P9). A second reviewer with no part in it then ran the built stage's benches at the four corners and at the crossings (V cases). Where a fix names a figure, it is from the project's benches on the schematics with the line core extracted, at the four corners, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four cells with their bias held 33.3 dB of available gain at ss_hot, but the stage gave 15.4 dB. The Q = 15 collector tanks cost 7.7 dB, because 6 fF series caps left each collector near 1 kohm, about the coil's own parallel loss resistance, and the matches were not conjugate at ss_hot.
     - serious
     - The interstage networks were fixed on a numpy model of the stage, each cell a three-port from ngspice at its own corner and bias, each shunt resistor the kit resistor's own admittance at 140 GHz, for the most gain at ss_hot with every return loss and mu held at all four corners. The model kept the form of collector coil, series cap and shunt coil (with 7 to 9 fF caps), because no series-coil form gave more at ss_hot. The gain came instead from five cells at 1.87 mA each at tt in place of four at 2.37 mA, and from the lighter detector tap (R2). The stage loaded as in the chain gives 18.8 dB at ss_hot and the chain's worst state reads -7.8 dB there. The coils still cost 10.9 dB of the stage's gain at ss_hot (coil_loss_db, the stage against the same stage with coils of Q = 1000).
     - s21_worst at every corner; gain_stage bench (s21_db, coil_loss_db)
   * - R2
     - The detector tap cost 1.3 dB at ss_hot, and without it the stage's S22 was -7.1 dB.
     - serious
     - The tap is a plain 14 fF divider onto the detector's base, under 1 mS of load at 140 GHz at every corner (0.21 dB at ss_hot), and its 2.8 to 3.4 fF are part of the output match. The detector's pair lost its emitter resistors to keep the slope (3.41 mV/dB at ss_hot, detector bench).
     - detector_slope, s22_worst
   * - R3
     - The rail's pass device was 10 mm of hv PMOS in weak inversion with 80 mV across it at ss_hot, in triode, with 12,800 um2 of MIM in the rail.
     - serious
     - The rail is 1.20 V, so 225 mV stand across a 15 mm pass device at vcc = 1.425 V, and its drain keeps 61 mV above its vdss at ss_hot. PSP never reports vdss below 3.9 kT/q (121 mV at 85 C), so no size holds 25 mV of margin with the old 145 mV to 80 mV across it (gain_rail's design-failure note on the pass margin). The regulator holds 2,476 um2 of MIM. The cascode bases sit on vcas at 1.375 V, a shunt regulator fed from vcc by a PMOS current source that passes its spare current on to the rail.
     - gain_rail_headroom and gain_rail_supply_step (30 mismatch samples at every corner), regulator_stability, gain_rail_startup
   * - R4
     - The cascode base sat at the collector's voltage, so the lower device had rail less Vbe (0.43 V at ss_cold) and every negative collector swing forward-biased the upper device.
     - major
     - Collector and cascode base are now apart: the lower device gets vcas less Vbe (0.52 V at ss_hot, printed for every device by the gain_stage bench), and the upper device runs with its base-collector junction forward biased by about 0.18 V. Reverse bias there would need the collectors above vcas, on vcc itself, which failed the supply rows for the whole stage (the stage's design-failure note on collectors on vcc), so only the last cell, whose swing is the largest, returns its collector to vcc (V5); the vcc step then moves the chain by 0.43 deg at ss_hot (supply bench). The forward bias costs about 0.3 dB of gain a cell at ss_hot and about 0.5 dB of output compression against Vcb = 0 (P1); the test mode's compression print stands beside its levels.
     - gain_stage bench (cellN_vce1, cellN_vcb1, cellN_vce2, cellN_vcb2); test_mode compression print
   * - R5
     - Stability was checked only as a two-port mu; loops through the shared rail, the bias node and ground were not seen, and the cell current did not fall at ff_cold.
     - major
     - The gain_stage bench kicks the stage's rail and vcas with 1 mA for 20 ps and holds the output's ringing 5 to 7 ns later to 1% of its first swing (gain_stage_kick, 4e-6 to 2e-4 at the four corners). The cells now draw 1.2 mA at ff_cold against 2.0 mA at ss_hot (gain_stage bench), and the stage gives 40.7 dB there against 44.8 dB before. The shared rail did couple the cells at ff_cold (S22 -5.7 dB with an ideal rail giving -9.1 dB), so each cell's collector coil returns to its own node, parted from the rail by 5 ohm and decoupled by 1.35 pF.
     - gain_stage_kick, gain_stage_stability, s22_worst at ff_cold
   * - P1
     - The forward-biased upper device costs 0.31 to 0.34 dB of gain a cell at ss_hot against Vcb = 0, and about 0.5 dB of output compression; the last cell reaches its 1 dB compression at -6.5 to -7.4 dBm into 50 ohm at ss_hot.
     - serious
     - The test procedure places the strongest quick code near -17 dBm at rfout, well below that, and the test mode prints the last cell's compression beside its levels. The plan's claim that the last cell must deliver -5 dBm was wrong and is withdrawn.
     - test_mode compression print
   * - P2
     - A diode fed from a fixed rail through rppd was found unable to track the HBT corner beyond 1.06 at ss_hot and 0.88 at ff_cold against tt; the specification asks for a mirror from a bench reference current.
     - major
     - The mirror's diode is fed from the rail, which is itself iref through resistor ratios, and a DC grid on the kit's devices found a feed (4 kohm rppd from 1.2 V, 2 kohm rsil at the diode's emitter, 35 kohm rsil across the diode) that gives 1.87, 2.08, 0.89 and 1.15 mA at tt, ss_hot, ss_cold and ff_cold. The case is not upheld.
     - gain_stage bench (cellN_current_ma)
   * - P3
     - Lowering the current does not make a cell stable at ff_cold (k 0.69 at 2.0 mA, 0.89 at 1.2 mA).
     - major
     - Stability comes from the rppd shunts at the collectors and the rsil shunt on the last cell, held by the model and the bench at every corner (each cell's mu at least 1.099 at ff_cold).
     - gain_stage_stability
   * - P4
     - A cascode base fed through 50 pH with a local MIM was unstable at ff_cold, and a decap can self-resonate.
     - major
     - Each cascode base keeps its 270 ohm feed and 0.6 pF decap, as before, and the kick row sees any loop through vcas.
     - gain_stage_kick
   * - P5
     - No hv PMOS holds Vds - vdss of 25 mV at ss_hot with 145 mV across it; feeding the collectors from vcc was proposed.
     - major
     - Upheld for 145 mV; the rail is 1.20 V (R3). Collectors on vcc were built and moved the stage by 3.1 deg for a 60 mV vcc step (stage design-failure note on collectors on vcc), so they stay on the rail.
     - gain_rail_headroom
   * - P6
     - The plan's gain margin at ss_hot was 0.4 dB at most.
     - major
     - Five cells and the lighter tap give 2.2 dB of margin against -10 dB at ss_hot (chain bench, -7.8 dB).
     - s21_worst
   * - P7
     - The plan named no reference for the rail and vcas.
     - major
     - Both are iref times rppd ratios, so they follow no resistor corner: 1.193 to 1.197 V and 1.372 to 1.376 V over the four corners (regulator bench).
     - regulator bench (rail_v, vcas_v)
   * - P8
     - At ss_cold the lower device's Vce is 0.41 to 0.42 V, not 0.46 V.
     - minor
     - The gain_stage bench prints every device's Vce and Vcb at every corner.
     - gain_stage bench
   * - P9
     - Four diodes and a vcas branch would put the power over 15.5 mW at tt.
     - minor
     - Each mirror draws 80 uA, the vcas regulator about 0.1 mW net, and the power row reads the whole at tt.
     - power
   * - V1
     - The stage's gain grows from 18.8 dB at ss_hot to 38.7 dB at tt, 40.7 dB at ff_cold and 48.1 dB at the crossing ff_hot_low, and its stability rests on an ideal ground: 1 pH of ground shared between the stage and its ports makes mu -0.62 at tt and -0.93 at ff_cold, and 0.05 fF from input to output makes it -0.13 at ff_cold. At ss_hot mu stays above 1.49 in the same cases.
     - serious
     - Not fixed. Each cell has its own decoupled coil return (R5), but the stage is not drawn, so its ground and the coupling between its ports are not known yet. The drawn stage must give each cell its own ground return and be checked with its extracted ground. A bias that holds the gain, not the current, at the fast corners would take most of the 30 dB spread out. The host requirements ask that vss join the ports' ground at one point, with no inductance shared.
     - the review's coupling decks at tt, ff_cold and ff_hot_low; no row yet
   * - V2
     - The vcas loop had 31.0 deg of phase margin at ff_cold (28.0 to 35.7 deg over 30 samples), against the 45 deg of regulator_stability, because its feed leaves triode at vcc = 1.575 V and raises the loop gain.
     - major
     - The Miller cap is 2.7 pF, the amplifier's tail 5 uA, and 1 pF across the sense resistor cancels the pole it makes with the pair's gate. The regulator bench gives 52.1 deg at ff_cold and 49.4 deg at the worst of 30 samples there, and 70.6 deg at tt. The regulator's MIM is 2,476 um2.
     - regulator_stability
   * - V3
     - gain_stage_kick reads rfout 5 to 7 ns after the kick, while the supply loops cross over at 1 to 23 MHz, so it does not see them ring: at ff_cold vcas rang at 26 MHz for five cycles after a 20 uA load step while the row read 5.6e-5.
     - major
     - The supply loops are held by their phase margins (regulator_stability, both loops at every corner), and the kick row by the loops at RF through the rails, bias nodes and cells. No load-step row was added.
     - regulator_stability; gain_stage_kick
   * - V4
     - Power under mismatch at tt: vcc current spreads from 8.94 to 11.64 mA over 30 samples (sigma 0.71 mA), so about 8 of 30 samples would draw more than 16 mW, against 15.35 mW nominal. The cells' current follows the rail (sigma 9.9 mV) through the 4 kohm feed, and each mirror's own mismatch.
     - major
     - Not fixed. The power row is nominal at tt, as the specification sets it, and is met. A mirror fed from a copy of iref rather than from the rail would cut the spread, at the cost of the tracking that keeps the current up at ss_hot.
     - power; the review's regulator runs with 30 samples at tt
   * - V5
     - The last cell runs at 0.9 mA at ss_cold with its base-collector junction 0.19 V forward, and its output compresses 1 dB near -18 dBm, so a quick code placed at -17 dBm at rfout is compressed by up to 1.3 dB.
     - major
     - Upheld, and not fixed in full. The last cell's collector coil now returns to vcc, which gives its cascode device about 50 mV of reverse bias at vcc = 1.425 V and moves its compression point at ss_cold from -18.6 to -17.0 dBm (testmode bench). The strongest quick code still reads 1.3 dB below it there, and test_mode stands on the pending list (the stage's design-failure note on the last cell's compression).
     - test_mode (pending) at ss_cold; testmode bench (compression_margin_db)
   * - V6
     - The pending list still held s21_worst and gain_rail_dropout, and its crossing figures were old.
     - minor
     - Both rows left the list, and the crossing rows were restated from the sign-off run.
     - signoff/pending
   * - V7
     - At the crossing ff_hot_low the cells draw 3.25 mA and the pass device keeps 45.6 mV nominal and 20.0 mV in the worst of 30 samples; the rail still moves by at most 0.023 mV for the vcc step.
     - minor
     - Not fixed; gain_rail_headroom holds the four corners. It comes with V1: a bias that holds the gain would also hold the current at that crossing.
     - the review's regulator runs at ff_hot_low
   * - V8
     - Chain S11 is -9.58 dB at ff_cold, -9.74 dB at ss_cold_pbcs and -9.83 dB at ff_hot_low, close to -8 dB.
     - minor
     - Met; it comes with V1.
     - s11_worst

The review of the built stage found sound: the worst state at least -10 dB at every corner and crossing it ran (-7.81 dB at ss_hot, -6.42 dB at ss_hot_pbcs, -5.54 dB at ss_cold_pbcs), S11 and S22 under -8 dB everywhere, mu at least 1.089 on an ideal ground everywhere with the kick figure at most 1.25e-3, no ringing inside the cells after a kick into 25 internal nodes at ff_cold, the supply rows (0.71 deg and 0.062 dB at ss_hot), the rail and vcas under 30 samples (rail step at most 0.026 mV, pass margin at least 37.5 mV at ss_hot), and the headroom split: for a 1.2 V rail it is within 0.1 dB of the best split at ss_hot and ss_cold, and the rail itself, not the forward-biased upper device, costs the 1.1 dB a cell against a 1.4 V collector.
