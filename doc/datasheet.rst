140 GHz programmable phase shifter
==================================

The phase shifter sets the phase of one receive element at 140 GHz in 64 states. A fine section, an artificial line of four sections loaded by switched cap_cmim banks, covers just over 90 degrees in 16 steps, and two coarse bits add 90 and 180 degrees. Five npn13G2 cascode cells, their collectors on one regulated rail and their cascode bases on a second, make up the loss of the passive sections. A test mode lets a tester that reads only DC check every state with a 140 GHz tone that the host injects.

Every figure in this manual names its source and the run that made it. "Schematic" means the transistor-level netlists of the leaf cells with lumped coils (Q = 15) and estimated wire loads, "extracted" that the line core in them is its extracted layout (rfmode=1 on every switch), and "model" the Verilog-A model built from those netlists. Unless a figure says otherwise it comes from the schematic leaves with the extracted line core, in the clean-clone `.ci/run` of commit 79b5b9c.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - rfin, rfout
     - RF
     - 50 ohm
     - chain input and output, DC blocked or held at 0 V inside
   * - code[3:0]
     - input
     - vdd
     - fine code, 0 is the least delay
   * - code[4], code[5]
     - input
     - vdd
     - 90 and 180 degree bits
   * - test_en
     - input
     - vdd
     - high runs the test sequence and biases the detector and the test buffer
   * - test_full
     - input
     - vdd
     - 1 steps all 64 codes, 0 steps the eight-code quick test
   * - tck, rst_n
     - input
     - vdd
     - tester clock and asynchronous reset, active low
   * - atest
     - output
     - analog
     - buffered detector level while test_en is high, high impedance otherwise
   * - test_done
     - output
     - vdd
     - high once the last code of the sequence is applied
   * - iref
     - input
     - host
     - 100 uA reference current sunk by the IP
   * - vdd, vcc, vss
     - supply
     -
     - 1.2 V +-10% (switches, logic), 1.5 V +-5% (HBTs), ground

The host must make iref as its bandgap voltage (1.2 V) across an rppd resistor of 12 kohm, because the IP turns iref back into voltages with rppd resistors and relies on the two tracking. The pin sits at 0.92 V at tt (power bench) and at 0.86 to 0.98 V over the corners (the design review's gate rail runs), and the host's current source must keep working there.

Normal operation
----------------

With test_en low the code pins drive the switches directly. Code 0 is the reference state. The phase lag grows with code[3:0], code[4] adds about 90 degrees and code[5] about 180 degrees. The detector and the test buffer draw no current, and atest is high impedance.

Switch gates are driven from an internal 1.0 V rail (vgh), regulated from vdd, so that the phase does not follow vdd.

The gain stage has five npn13G2 cascode cells. Their collectors and current mirrors run from an internal 1.20 V rail through a 15 mm hv PMOS pass device, and their cascode bases from vcas at 1.375 V, a shunt regulator that returns its spare current to the rail. Both are set by iref through resistor ratios, and the two regulators hold 2,476 um2 of MIM. Each cell's current rises at the slow hot corner, where the stage has the least gain, and falls at the fast cold corner, where it has the most.

.. list-table:: Gain stage at 140 GHz (gain between 50 ohm ports loaded as in the chain, gain_stage bench; the chain's worst state, chain bench; vcc current of the stage with its regulators, regulator bench)
   :header-rows: 1

   * - Corner
     - Stage gain (dB)
     - Chain, worst state (dB)
     - vcc current (mA)
     - Stage power (mW)
   * - tt
     - 38.9
     - +15.8
     - 9.93
     - 14.9
   * - ss_hot
     - 19.2
     - -7.41
     - 10.93
     - 15.6
   * - ss_cold
     - 23.2
     - -2.93
     - 4.84
     - 6.9
   * - ff_cold
     - 40.8
     - +20.8
     - 6.36
     - 10.0

The state table gives the phase lag behind code 0 and the gain of every state at 140 GHz at tt and at ss_hot, the corner with the least gain and the shortest fine range, and each state's mismatch spread: the standard deviation of its phase lag behind code 0 over the fine bench's 30 mismatch samples of the extracted core at tt. The table and the plots are written by `make datasheet` from the chain bench at tt and ss_hot and the fine bench's 120 samples. At tt the phase lag grows by about 6.8 degrees a fine step, and code[4] adds about 97 degrees.

.. include:: state_table.rst

.. image:: plots/states_polar.png

.. image:: plots/s21_band.png

The fine steps stay between 0 and 12 degrees in every mismatch sample at every corner:

.. image:: plots/fine_steps_mismatch.png

Model
-----

The model is a cascade of one two-port a block (bit180, fine_line, bit90, gain_stage) and the detector's input admittance across rfout, each given by its Y-parameters at 140 GHz in each of its states. The Verilog-A source (model/blocks.va, modules two_port and shunt) writes each entry as a conductance and a ddt() term, so the AC cascade keeps every reflection between blocks. The model bench simulates each block alone between 50 ohm ports at the corner, in its own bias from the gate rail and iref and with the chain's wire loads on the ports that drive them, and writes the tables as a SPICE library, tables.spice in its run folder: a .model card for each block state and a subcircuit state_N (pins rfin, rfout, vss) for each code N.

To use it, compile model/blocks.va with OpenVAF (`make model` writes build/model/blocks.osdi), load it with `pre_osdi` in ngspice, include the corner's tables.spice and place one state_N subcircuit. The cards hold at 140 GHz alone. Several entries are negative capacitances, so the model serves AC analysis at 140 GHz and neither a transient nor a sweep of frequency.

.. list-table:: Model against the transistor chain at 140 GHz, over the 64 states (model bench)
   :header-rows: 1

   * - Corner
     - Largest phase difference (deg)
     - Largest gain difference (dB)
     - Largest coupling between the blocks' ports (dB)
   * - tt
     - 0.0005
     - 0.00003
     - -96
   * - ss_hot
     - 0.00004
     - 0.000003
     - -122
   * - ss_cold
     - 0.00002
     - 0.00002
     - -109
   * - ff_cold
     - 0.0008
     - 0.00005
     - -91

The limit of model_agreement is 3 degrees. The blocks meet only at their RF ports, and their coupling through the shared bias and supplies is below -90 dB at 140 GHz, so a cascade of the blocks' two-ports gives the chain's states within rounding. The model's own 64 states are also held to the turn limit of the specification (model_turn, at most 12 degrees): 8.3, 7.7, 8.7 and 7.7 degrees at tt, ss_hot, ss_cold and ff_cold, the same as the chain's.

Test mode
---------

The test checks each state's gain through the detector at the chain output. It cannot see phase, so a fault that moves phase and not gain passes it. A stuck 180 degree bit is one: each code and the code 32 above it differ in gain by at most 0.73 dB at any corner (chain bench), inside the test's 1 dB. The chain's gain at code 0 moves by about 24 dB between the slow hot and the fast cold corner (+5.0 dB at ss_hot, +28.8 dB at ff_cold), far more than the detector's range of -20 to -5 dBm at rfout, so the tone is set for each part before the codes are stepped. The procedure is:

1. Apply vdd, vcc and iref, and a 140 GHz tone source on rfin, with the tone off.
2. Pulse rst_n low and release it with tck low. The sequencer holds an unknown step count until rst_n has fallen once.
3. Set the code pins to 0, the reference code, and raise test_en with test_full low (quick test) or high (all 64 codes). The detector and the test buffer turn on, and until the first rising edge of tck the code pins still set the switches.
4. Wait for atest to settle into the tester's load and read it. This tone-off reading is the zero of every later reading.
5. Set the tone. Turn it on at the first level of the table below and read atest after each level, raising the tone by one step while code 0 reads below -20 dBm at rfout. Keep the tone at the first level at which code 0 reads -20 dBm or more. The part fails if that reading is above -5 dBm, or if code 0 is still below -20 dBm at the last level.
6. Give one rising edge of tck for each code. The first edge applies the first code of the sequence: in the quick test fine codes 0 and 15 under coarse states 0, 1, 2 and 3 (codes 0, 15, 16, 31, 32, 47, 48, 63), and in the full test codes 0 to 63 in order. Read atest no sooner than 0.2 us after the edge, once it has settled into the tester's load, and before the next edge.
7. test_done rises with the last code. Lower test_en to leave test mode.

.. list-table:: Tone setting
   :header-rows: 1

   * - Item
     - Value
   * - reference code
     - 0 (the reference state; code 32, or 48 at ff_cold, has up to 0.5 dB more gain, chain bench)
   * - first level
     - -54 dBm available from 50 ohm
   * - step
     - 3 dB
   * - levels
     - 18, up to -3 dBm
   * - stop at
     - code 0 at -20 dBm or more at rfout

The host must provide the tone at 140 GHz from a 50 ohm source, settable over these levels and held at the chosen level while the codes are stepped, and the tester must hold the part's detector transfer (atest's rise over the tone-off reading against the power at rfout), by which every reading, those of step 5 included, is turned into power at rfout. Code 0 then reads between -20 and -17 dBm at rfout. The quick codes span up to about 13 dB of gain (12.9 dB at ss_cold, chain bench), so the weakest reads no lower than about -33 dBm, inside the transfer that the tester holds (-36 to 0 dBm). The code with the most gain reads 4.7 dB below the gain stage's output 1 dB compression point at ss_hot and 7.8 dB below it at ff_cold, but only 1.3 dB below it at ss_cold, where the strong codes are compressed (testmode bench; the test_mode row is not met, see Figures). The 18 levels span 51 dB, and the tone settles at -21, -27 and -48 dBm at ss_hot, ss_cold and ff_cold (testmode bench).

Each reading is judged by its difference from the tone-off reading. atest is an emitter follower into the tester's pin load (20 pF, 1 Mohm): after the detector's level steps by 300 mV, atest comes within 0.1 mV of its new level in 27 ns rising and 98 ns falling at the slowest corner (test_buffer bench), so the tester reads each code no sooner than 0.2 us after the tck edge that applies it. At ss_hot the detector's own output has not settled within the testmode bench's 4 ns cycle when the weak codes are read, and they read up to 1.3 dB low there (testmode bench; pending list).

The full test was also run on the model at each corner (the record "64-code test sweep on the model" in the documents): the sequencer's full test in Icarus gives the code order, the tone is set as in step 5, and each code's level at rfout, the tone plus the model's gain, is read back through the detector's transfer at that corner. Every code reads within 1 dB at every corner. The tone settles at -45, -24, -27 and -48 dBm at tt, ss_hot, ss_cold and ff_cold, and the weakest code then lies at -29.2, -31.4, -29.9 and -27.2 dBm at rfout: 56, 58, 48 and 52 of the 64 codes lie below the detector's range of -20 dBm. At ss_hot the detector's transfer rises by 0.40 mV/dB between -33 and -30 dBm (the model bench's transfer run), so a tester offset of 0.4 mV is a 1 dB misreading there. The sweep has no tester offset and does not show that error.

The testmode bench, which judges the quick test in the sign-off runs, runs the sequence at a 250 MHz tck, reads the detector over the last 1 ns of each 4 ns cycle, ending 100 ps before the next edge, and requires the two halves of that window to agree within 0.25 dB. It starts with test_en high and the detector biased from the operating point, as after a long wait in test mode, and takes the tone-off reading 3 to 4 ns into the run. To shorten its longest run, the bench runs the eight codes in two parts side by side, each from reset: the first reads the first four codes, and the second steps the sequencer past the first three on fast tck edges as the tone comes on, applies the fourth on the tester clock, and reads the last four, so that every code read follows a whole cycle of the code before it, as in one run. Each part's readings count from its own tone-off reading. The detector's level keeps rising for tens of nanoseconds after the tone comes on: in that bench the second part's codes, read after 12 ns less of the tone than in one run, read up to 0.27 dB lower at ss_hot with the four-cell stage (design-failure note "Test-mode bench the longest of the run"); that comparison was not run again with the present stage. On a tester the tone stays on from step 5, so the readings of step 6 have settled further than the bench's. It runs the levels of step 5 from the one below the first at which the chain's AC gain at code 0 puts rfout inside the detector's range, that level and the next side by side, then stepping up from there, or down while the lowest level run still reads in range; every lower level reads lower still, since the chain is linear there and the detector's transfer rises with power, so the levels run show the level that the host, starting at the first, would keep. At each level it reads the detector 0.9 to 1.3 ns after the tone comes on. It also prints the power at rfout of the quick code with the most gain beside the gain stage's output power at 1 dB compression, taken from a tone swept from -75 dBm in 4 dB steps into the stage alone with rfout loaded as in the chain.

Host requirements
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - vdd
     - 1.2 V +-10%, 0.30 mA at tt (switch drivers, gate rail, logic; power bench)
   * - vcc
     - 1.5 V +-5%, 9.93 mA at tt (gain stage; the detector and the test buffer in test mode; power bench)
   * - iref
     - 100 uA sunk by the IP, made as a 1.2 V bandgap voltage across 12 kohm of rppd; the pin sits at 0.86 to 0.98 V over the corners
   * - rfin, rfout
     - 50 ohm source and load; both pins are DC blocked or held at 0 V inside
   * - vss
     - joins the ground of the rfin source and of the rfout load at one point, with no inductance shared between the IP's vss and the ground of its ports, as in every bench of the IP; the chain is stable with that ground, and a ground inductance shared by the IP and its ports makes it oscillate near 140 GHz at the fast corners, where the gain stage has its most gain
   * - tone source (test)
     - 140 GHz from 50 ohm into rfin, -54 to -3 dBm available in 3 dB steps, held while the codes are stepped
   * - tester (test)
     - reads atest at DC into 20 pF and 1 Mohm, holds the part's detector transfer, and reads each code no sooner than 0.2 us after its tck edge
   * - code pins
     - vdd logic levels, static in normal operation; the test mode drives the switches from the sequencer

Power at tt with the test mode off is 15.35 mW in all, within the specification's 16 mW (power bench).

Figures
-------

Every figure below comes from the clean-clone `.ci/run` of commit 79b5b9c, taken on the schematic leaves with the extracted line core (rfmode=1 on every switch), except the model's rows, which compare the model with the same chain. Limits are those of the specification, and the project's own rows follow the table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - Status
   * - fine_range
     - at least 90 deg
     - 95.5
     - 91.2
     - ss_hot
     - met
   * - fine_step_max
     - at most 12 deg
     - 8.34
     - 8.84
     - ss_cold
     - met
   * - fine_step_min
     - at least 0 deg
     - 2.08
     - 2.08
     - tt
     - met
   * - fine_step_max_mismatch
     - at most 12 deg
     - 7.93 to 8.91
     - 9.44
     - ss_cold, sample 16
     - met in all 120 samples
   * - fine_step_min_mismatch
     - at least 0 deg
     - 1.44 to 2.66
     - 1.44
     - tt, sample 16
     - met in all 120 samples
   * - s21_worst
     - at least -10 dB
     - +15.8
     - -7.41
     - ss_hot
     - met (-2.93 at ss_cold, +20.8 at ff_cold)
   * - s11_worst
     - at most -8 dB
     - -12.1
     - -9.58
     - ff_cold
     - met
   * - s22_worst
     - at most -8 dB
     - -12.4
     - -10.1
     - ss_hot
     - met
   * - turn_typical, turn_corners
     - at most 12 deg
     - 8.34
     - 8.74
     - ss_cold
     - met
   * - supply_phase
     - at most 1.5 deg
     - 0.31
     - 0.71
     - ss_hot
     - met
   * - supply_gain
     - at most 0.3 dB
     - 0.022
     - 0.062
     - ss_hot
     - met
   * - detector_slope
     - at least 2 mV/dB
     - 5.24
     - 3.41
     - ss_hot
     - met
   * - power
     - at most 16 mW
     - 15.35
     -
     - tt
     - met
   * - gain_stage_stability
     - at least 1
     - 1.095
     - 1.091
     - ff_cold
     - met
   * - gate_rail_stability
     - at least 45 deg
     - 53.5
     - 47.3
     - ff_cold
     - met
   * - test_mode
     - at least 8
     - no figure
     - 3
     - ss_cold
     - missed, pending: 5 of 8 codes read within 1 dB at ss_hot (error up to 1.30 dB), 3 of 8 at ss_cold (1.91 dB) and 8 of 8 at ff_cold (0.19 dB); at tt the tone deck's operating point fails and the bench gives no figure
   * - model_agreement
     - at most 3 deg
     - 0.0005
     - 0.0008
     - ff_cold
     - met (model against the chain)
   * - logic_bench, flow_setup, flow_hold, flow_violations
     -
     - 0, 4.62 ns, 0.125 ns, 0
     -
     -
     - met
   * - gain_spread (stretch)
     - at most 5 dB
     - 10.4
     - 12.9
     - ss_cold
     - missed
   * - fine_range_band (stretch)
     - at least 90 deg
     - 89.5
     - 84.8
     - ss_hot
     - missed

The project's own rows in the same run: gate_rail_startup (vgh at least 0.991 V, at ss_cold, 3 us after a 200 ns vdd ramp), regulator_stability (52.1 deg at ff_cold to 86.2 deg at ss_hot), gain_rail_startup (the gain stage's rail and vcas within 0.4 uV of their operating points after 200 ns and 1 ms vcc ramps at every corner), gain_rail_headroom (the pass device's Vds above vdss, at least 47.1 mV, at ss_hot, sample 17, over 120 samples), gain_rail_supply_step (the stage's gain moved by a 60 mV vcc step, at most 0.047 dB, at ss_hot, sample 20, over 120 samples), gain_stage_kick (the stage's ringing 5 to 7 ns after a kick into its rails, at most 0.0021 of its first swing, at ss_hot), atest_read_delay (at most 0.2 us, 0.098 us at ss_hot), model_turn (the model's turn gap, at most 12 deg, 8.74 deg at ss_cold) and model_sweep (64 of 64 codes of the full test on the model at every corner).

Area
----

Only the line core is drawn. The rest of the chain is estimated from its netlists, and the estimate is marked so.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - line core: 16 units between dummies in four banks at a 60 um pitch, gate and bias resistors, four drivers
     - 11,504
     - drawn (signoff's line_core.area_um2)
   * - sequencer, placed and routed with its power ring
     - 20,445
     - the flow's die of 141 by 145 um
   * - 25 coils of 20 pH or more (bit180 4, fine line 5, bit90 4, gain stage 12)
     - 90,000
     - estimate: 60 by 60 um each with its ground keep-out
   * - MIM capacitors outside the core (gate rail 53,824, gain rail 2,476, gain cells and stage 10,834, others 202)
     - 67,300
     - estimate: drawn area of the netlists' cap_cmim
   * - transistors, resistors and wiring outside the core
     - 23,600
     - estimate: 15% of the coils and MIM capacitors
   * - chain in all
     - about 213,000
     - estimate

The gate rail's 80 pF capacitor on vgh, which sets its dominant pole, takes 54,000 um2 and is the largest single item.

.. image:: plots/line_core_layout.png
