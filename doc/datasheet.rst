140 GHz programmable phase shifter
==================================

The phase shifter sets the phase of one receive element at 140 GHz in 64 states. A fine section, an artificial line of four sections loaded by switched cap_cmim banks, covers just over 90 degrees in 16 steps, and two coarse bits add 90 and 180 degrees. Two npn13G2 cascode cells make up the loss of the passive sections. A test mode lets a tester that reads only DC check every state with a 140 GHz tone that the host injects.

Every figure in this manual names its source: the schematic (transistor-level netlists of the leaf cells, lumped coils with Q = 15 and estimated wire loads), the extracted layout, or the model. No layout is drawn yet, so every figure below comes from the schematic.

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

The host must make iref as its bandgap voltage (1.2 V) across an rppd resistor of 12 kohm, because the IP turns iref back into voltages with rppd resistors and relies on the two tracking. The pin sits at 0.86 to 0.98 V over the corners (0.92 V at tt), and the host's current source must keep working there.

Normal operation
----------------

With test_en low the code pins drive the switches directly. Code 0 is the reference state. The phase lag grows with code[3:0] by about 6.7 degrees a step, code[4] adds 90 degrees and code[5] adds 180 degrees. The state table below gives the phase lag behind code 0 and the gain of every state at 140 GHz at the typical corner. The detector and the test buffer draw no current, and atest is high impedance.

Switch gates are driven from an internal 1.0 V rail (vgh), regulated from vdd, so that the phase does not follow vdd.

.. include:: state_table.rst

The mismatch spread is the standard deviation of each state's phase lag behind code 0 over the fine bench's 30 mismatch samples at tt. The table and the plots below are made by python/phase_shifter/datasheet.py (`make datasheet`) from the chain and fine benches of a whole signoff run.

.. image:: plots/states.png

.. image:: plots/s21_band.png

Test mode
---------

The test checks each state's gain through the detector at the chain output. It cannot see phase, so a stuck 180 degree bit, whose two states lose the same, passes it. The procedure is:

1. Apply vdd, vcc and iref, and a 140 GHz tone source on rfin, with the tone off.
2. Pulse rst_n low and release it with tck low. The sequencer holds an unknown step count until rst_n has fallen once.
3. Raise test_en with test_full low (quick test) or high (all 64 codes). The detector and the test buffer turn on.
4. Before the first rising edge of tck, wait for atest to settle into the tester's load and read it. This tone-off reading is the zero of every later reading.
5. Turn the tone on, at -15 dBm available from 50 ohm.
6. Give one rising edge of tck for each code. The first edge applies the first code of the sequence: in the quick test fine codes 0 and 15 under coarse states 0, 1, 2 and 3 (codes 0, 15, 16, 31, 32, 47, 48, 63), and in the full test codes 0 to 63 in order. Read atest before the next edge, after it has settled into the tester's load.
7. test_done rises with the last code. Lower test_en to leave test mode.

Each reading is judged by its difference from the tone-off reading, which the part's own detector transfer turns into power at rfout. The tester's pin load (20 pF, 1 Mohm) is driven by an emitter follower, so atest needs microseconds to settle to a new level. The detector itself settles within 2 ns of a code change, and the testmode bench judges it there.

Figures
-------

FIGURES_TABLE

Area
----

The line core is not drawn yet, and the area is not given until it is.
