Crossings
=========

The four sign-off corners pair slow transistors with worst-case passives and fast transistors with best-case passives at one supply each. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI, with `signoff sim` on a configuration that holds these corners. Every figure here comes from the schematic netlists of the leaves with the extracted line core (rfmode=1 on every switch), unless a run says otherwise.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - MOS
     - HBT
     - res, cap
     - vdd, vcc
     - Temperature
   * - ss_cold_high
     - ss
     - wcs
     - wcs
     - 1.32 V, 1.575 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 1.08 V, 1.425 V
     - 85 C
   * - ss_hot_pbcs
     - ss
     - wcs
     - bcs
     - 1.08 V, 1.425 V
     - 85 C
   * - ss_cold_pbcs
     - ss
     - wcs
     - bcs
     - 1.08 V, 1.425 V
     - -40 C
   * - ff_hot_pwcs
     - ff
     - bcs
     - wcs
     - 1.32 V, 1.575 V
     - 85 C
   * - ff_cold_pwcs
     - ff
     - bcs
     - wcs
     - 1.32 V, 1.575 V
     - -40 C

The cases that failed, and what became of them, are listed first. Cases kept as rows stand in the crossings configuration, which CI runs.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Crossing
     - Figure
     - Outcome
   * - fine range short of 90 deg
     - ss_hot_pbcs, ss_cold_pbcs, ff_hot_low
     - 76.7, 86.5 and 85.3 deg
     - not mended; row fine_range_crossings, pending. The range scales with cap_cmim by about 21% between cap bcs and wcs, and 90 deg at ss_hot_pbcs would need about 15% more range at every corner, about 5 dB more loss in the worst state at ss_hot.
   * - turn gap over 12 deg
     - ss_hot_pbcs
     - 16.5 deg on the schematic core, 15.2 deg on the extracted core
     - bit90 centred near 95 deg so that it reads 89 deg at cap bcs (bit90 at the cap corners, in the design failures); the rest of the gap is 90 deg less the fine range of the same crossing, so the row turn_crossings stays pending with the fine range
   * - test buffer copy in triode
     - ss_cold and below
     - 71 uA at a 1.0 V detector level at ss_cold_pbcs
     - mended by switching the copy at its gate (88 uA)
   * - gate rail reference following vdd
     - every corner, worst at ss_hot
     - vgh moved 10.6 to 13.1 mV for a 60 mV vdd step
     - mended by hanging the reference leg on the sense line (4.9 to 8.0 mV)

Chain bench
-----------

Run on commit 68c0e87, with the two-cell gain stage of the first cut, so its S-parameter figures will move with the new gain stage. The fine range, steps and turn gap belong to the passive blocks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Fine range (deg)
     - Steps (deg)
     - Turn gap (deg)
     - S21 worst (dB)
     - S11, S22 (dB)
   * - ss_cold_high
     - 102.1
     - 2.62 to 8.81
     - 8.81
     - -13.6
     - -12.0, -11.3
   * - ff_hot_low
     - 84.6
     - 2.93 to 6.97
     - 6.97
     - -0.90
     - -9.9, -10.4
   * - ss_hot_pbcs
     - 77.7
     - 2.96 to 6.42
     - 14.4
     - -16.2
     - -10.0, -13.3
   * - ss_cold_pbcs
     - 86.1
     - 3.12 to 6.96
     - 6.96
     - -9.24
     - -9.8, -14.1
   * - ff_hot_pwcs
     - 100.6
     - 2.68 to 8.87
     - 8.87
     - -6.39
     - -11.7, -9.4
   * - ff_cold_pwcs
     - 110.0
     - 1.96 to 10.0
     - 9.89
     - -0.38
     - -11.1, -9.8

The crossings configuration (`signoff run signoff/crossings.toml`) ran again on commit a5faec5, with the four-cell gain stage, in the clean-clone run of `.ci/run`:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Fine range (deg)
     - Steps (deg)
     - Turn gap (deg)
     - S21 worst, best (dB)
     - S11, S22 (dB)
   * - ss_hot_pbcs
     - 76.7
     - 2.67 to 6.62
     - 15.2
     - -8.28, +0.17
     - -10.0, -9.9
   * - ss_cold_pbcs
     - 86.5
     - 3.17 to 6.98
     - 6.98
     - +4.59, +12.8
     - -9.8, -11.0
   * - ff_hot_low
     - 85.3
     - 2.95 to 7.07
     - 7.07
     - +24.3, +33.0
     - -9.9, -14.9

In the clean-clone run of commit 8e6e0c7, with the gain stage of fef0403 and faster bit180 gates, the same configuration read a fine range of 76.9, 86.6 and 85.7 deg and a turn gap of 15.3, 6.92 and 6.92 deg at ss_hot_pbcs, ss_cold_pbcs and ff_hot_low. Its other figures were not printed by that run. The clean-clone runs of commit 595ee74, whose chain decks start each state's operating point from the first state's, and of commit 7af4fbd, whose decks also start the HBTs off at 85 C, read the same figures.

The gain stage at ff with passives wcs (ff_hot_pwcs and ff_cold_pwcs), where its damping is least, was run by the review of the plan's changes: mu 1.079 and 1.076, and a stage gain of 56.4 dB at ff_cold_pwcs. The gain_stage and regulator benches were not run at the other crossings.

Detector bench
--------------

Least slope from -20 to -5 dBm at the detector's input (limit 2 mV/dB), on commit 83caf5d.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slope (mV/dB)
     - Tone-off level (V)
   * - ss_cold_high
     - 4.85
     - 1.196
   * - ff_hot_low
     - 6.73
     - 1.028
   * - ss_hot_pbcs
     - 2.25
     - 1.016
   * - ss_cold_pbcs
     - 4.17
     - 1.034
   * - ff_hot_pwcs
     - 6.69
     - 1.189
   * - ff_cold_pwcs
     - 6.39
     - 1.201

Gate rail bench
---------------

Phase margin at full load (limit 45 deg), vgh and its headroom to vdd, on commit 68c0e87 (the reference leg on the sense line).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - vgh (V)
     - Headroom (mV)
   * - ss_cold_high
     - 52.2
     - 1.001
     - 319
   * - ff_hot_low
     - 79.7
     - 1.006
     - 74
   * - ss_hot_pbcs
     - 85.1
     - 0.990
     - 90
   * - ss_cold_pbcs
     - 77.3
     - 0.991
     - 89
   * - ff_hot_pwcs
     - 52.6
     - 1.019
     - 301
   * - ff_cold_pwcs
     - 49.6
     - 1.008
     - 312

Before that change (commit 83caf5d) the margins were 55.0, 74.0, 66.0, 61.8, 57.8 and 54.3 deg in the same order, with vgh from 0.961 to 1.028 V.

Test buffer bench
-----------------

The follower's copy current at detector levels of 1.0 and 1.55 V and the least pin gain between them, under the tester load, on commit 83caf5d.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Copy at 1.0 V (uA)
     - Copy at 1.55 V (uA)
     - Pin gain
   * - ss_cold_high
     - 75.1
     - 90.4
     - 0.937
   * - ff_hot_low
     - 102.2
     - 109.6
     - 0.976
   * - ss_hot_pbcs
     - 99.6
     - 108.8
     - 0.966
   * - ss_cold_pbcs
     - 87.9
     - 110.3
     - 0.924
   * - ff_hot_pwcs
     - 84.9
     - 89.9
     - 0.983
   * - ff_cold_pwcs
     - 78.7
     - 91.0
     - 0.953
