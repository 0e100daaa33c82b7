Crossings
=========

The four sign-off corners pair slow transistors with worst-case passives and fast transistors with best-case passives at one supply each. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI, with `signoff sim` on a configuration that holds these corners. Every figure here comes from the schematic netlists of the leaves with the extracted line core (rfmode=1 on every switch), on commit 3b7a65b, unless a run says otherwise.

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
     - 76.9, 86.6 and 85.7 deg
     - not mended; row fine_range_crossings, pending. The range follows cap_cmim and falls with slow, hot switches. At 85 C it is also short of 90 deg with passives at the transistors' own corner: with typical transistors at the low supplies, and with fast transistors at either supply. Three lines built and run at the crossing reached at most 88.0 deg, and the combination that reaches 91.4 deg costs 8.2 dB in the worst state at ss_hot, where s21_worst already binds (Fine range at the cap bcs crossings, in the design failures).
   * - turn gap over 12 deg
     - ss_hot_pbcs
     - 15.3 deg
     - bit90 centred near 95 deg so that it reads 89 deg at cap bcs (bit90 at the cap corners, in the design failures); the rest of the gap is 90 deg less the fine range of the same crossing, so the row turn_crossings stays pending with the fine range
   * - test buffer copy in triode
     - ss_cold and below
     - 71 uA at a 1.0 V detector level at ss_cold_pbcs
     - mended by switching the copy at its gate (88 uA); the case stands at ss_cold too, where test_mode holds it, so it has no row here
   * - gate rail reference following vdd
     - every corner, worst at ss_hot
     - vgh moved 10.6 to 13.1 mV for a 60 mV vdd step
     - mended by hanging the reference leg on the sense line (4.9 to 8.0 mV); supply_phase holds it at the four corners, and the supply bench at the crossings below

Every other figure below meets the specification's limit, or the project's own limit where the specification has none; the test buffer's figures have neither and are given as read. The core's bank ratio, the project's stand-in for the fine range on the core alone, reads under its 1.32 at the same three crossings where the fine range is short (1.282 to 1.310).

Chain bench
-----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Fine range (deg)
     - Steps (deg)
     - Turn gap (deg)
     - S21 worst, best (dB)
     - S11, S22 (dB)
   * - ss_cold_high
     - 103.0
     - 2.74 to 8.88
     - 8.88
     - -1.14, +11.71
     - -12.0, -10.3
   * - ff_hot_low
     - 85.7
     - 3.15 to 6.92
     - 6.92
     - +18.23, +26.76
     - -9.9, -10.6
   * - ss_hot_pbcs
     - 76.9
     - 2.71 to 6.58
     - 15.29
     - -8.14, +0.23
     - -10.0, -12.4
   * - ss_cold_pbcs
     - 86.6
     - 3.24 to 6.92
     - 6.92
     - +2.02, +10.15
     - -9.7, -14.0
   * - ff_hot_pwcs
     - 101.9
     - 2.62 to 8.87
     - 8.85
     - +16.08, +29.05
     - -11.8, -10.3
   * - ff_cold_pwcs
     - 110.7
     - 2.18 to 9.98
     - 9.94
     - +21.95, +35.09
     - -11.1, -8.7

The first two-cell stage (commit 68c0e87) and the first four-cell stage (commit a5faec5) read the same fine ranges within 1.3 deg. The runs of later commits up to 7af4fbd in CI's crossings configuration read the three rows' figures as above.

Gain stage bench
----------------

The stage loaded by the detector and the test buffer at 140 GHz, with S11 and S22 from 130 to 150 GHz, each cell's current, the lower device's Vce, the rail, the least mu of the cells and the loaded stage from 1 to 300 GHz, and the least k of any cell.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cell current (mA)
     - Lower Vce (V)
     - Rail (V)
     - mu
     - k
     - S21 (dB)
     - S11, S22 (dB)
   * - ss_cold_high
     - 1.47
     - 0.434
     - 1.354
     - 1.072
     - 9.3
     - 24.8
     - -16.7, -10.3
   * - ff_hot_low
     - 3.37
     - 0.496
     - 1.340
     - 1.061
     - 5.9
     - 39.1
     - -13.1, -10.6
   * - ss_hot_pbcs
     - 2.35
     - 0.477
     - 1.332
     - 1.062
     - 12.0
     - 13.7
     - -18.1, -12.4
   * - ss_cold_pbcs
     - 1.45
     - 0.433
     - 1.352
     - 1.064
     - 9.6
     - 22.9
     - -16.3, -14.0
   * - ff_hot_pwcs
     - 3.60
     - 0.504
     - 1.353
     - 1.069
     - 5.7
     - 41.8
     - -13.1, -10.3
   * - ff_cold_pwcs
     - 2.05
     - 0.449
     - 1.360
     - 1.071
     - 4.3
     - 46.9
     - -10.3, -8.8

Regulator bench
---------------

The gain stage's rail at full load: its phase margin (project's limit 45 deg), level, headroom to vcc, loop gain, and the start error after 200 ns and 1 ms vcc ramps (project's limit 5 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - Rail (V)
     - Headroom (mV)
     - Loop gain (dB)
     - Start error (uV)
   * - ss_cold_high
     - 72.1
     - 1.354
     - 221
     - 45.0
     - 0.36
   * - ff_hot_low
     - 92.8
     - 1.340
     - 85
     - 17.3
     - 0.21
   * - ss_hot_pbcs
     - 81.6
     - 1.332
     - 93
     - 24.9
     - 0.18
   * - ss_cold_pbcs
     - 68.1
     - 1.352
     - 73
     - 34.4
     - 0.18
   * - ff_hot_pwcs
     - 83.1
     - 1.353
     - 222
     - 34.2
     - 0.47
   * - ff_cold_pwcs
     - 75.8
     - 1.360
     - 215
     - 43.4
     - 0.16

Supply bench
------------

The gate rail's loop has its least headroom at the low-vdd crossings, so the chain's supply bench was run there too, although it is not a block's shortest bench, on commit 5e8bd91, whose circuits and benches are those of 3b7a65b. Phase and gain moved by a 60 mV step of either supply toward the middle of its range, worst state (limits 1.5 deg and 0.3 dB), and the phase moved by each supply alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase (deg)
     - Gain (dB)
     - Phase by vdd (deg)
     - Phase by vcc (deg)
   * - ss_cold_high
     - 0.15
     - 0.013
     - 0.15
     - 0.01
   * - ff_hot_low
     - 0.38
     - 0.112
     - 0.38
     - 0.14
   * - ss_hot_pbcs
     - 0.66
     - 0.088
     - 0.66
     - 0.10
   * - ss_cold_pbcs
     - 0.48
     - 0.067
     - 0.48
     - 0.07
   * - ff_hot_pwcs
     - 0.09
     - 0.015
     - 0.09
     - 0.08
   * - ff_cold_pwcs
     - 0.09
     - 0.011
     - 0.09
     - 0.02

Line core bench
---------------

The core alone: least on/off capacitance ratio of the four bank nodes at 140 GHz, and bank a's capacitances with every code off and on.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least ratio
     - Bank a ratio
     - Bank a off (fF)
     - Bank a on (fF)
   * - ss_cold_high
     - 1.356
     - 1.537
     - 21.0
     - 32.3
   * - ff_hot_low
     - 1.305
     - 1.452
     - 19.1
     - 27.8
   * - ss_hot_pbcs
     - 1.282
     - 1.415
     - 19.3
     - 27.3
   * - ss_cold_pbcs
     - 1.310
     - 1.459
     - 19.2
     - 28.0
   * - ff_hot_pwcs
     - 1.350
     - 1.528
     - 21.0
     - 32.0
   * - ff_cold_pwcs
     - 1.385
     - 1.588
     - 20.8
     - 33.1

Detector bench
--------------

Least slope from -20 to -5 dBm at the detector's input (limit 2 mV/dB), its tone-off level and its reading over that range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slope (mV/dB)
     - Tone-off level (V)
     - Reading (V)
   * - ss_cold_high
     - 4.90
     - 1.196
     - 1.215 to 1.437
   * - ff_hot_low
     - 6.77
     - 1.028
     - 1.056 to 1.245
   * - ss_hot_pbcs
     - 2.29
     - 1.015
     - 1.024 to 1.160
   * - ss_cold_pbcs
     - 4.19
     - 1.034
     - 1.051 to 1.262
   * - ff_hot_pwcs
     - 6.76
     - 1.189
     - 1.218 to 1.410
   * - ff_cold_pwcs
     - 7.10
     - 1.201
     - 1.255 to 1.500

Gate rail bench
---------------

Phase margin at full load (limit 45 deg), vgh, its headroom to vdd, and vgh 3 us after a 200 ns vdd ramp (project's limit 0.95 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - vgh (V)
     - Headroom (mV)
     - vgh at start-up (V)
   * - ss_cold_high
     - 52.2
     - 1.001
     - 319
     - 1.001
   * - ff_hot_low
     - 79.7
     - 1.006
     - 74
     - 1.006
   * - ss_hot_pbcs
     - 85.1
     - 0.990
     - 90
     - 0.990
   * - ss_cold_pbcs
     - 77.3
     - 0.991
     - 89
     - 0.991
   * - ff_hot_pwcs
     - 52.6
     - 1.019
     - 301
     - 1.019
   * - ff_cold_pwcs
     - 49.6
     - 1.008
     - 312
     - 1.008

Before the reference leg moved onto the sense line (commit 83caf5d) the margins were 55.0, 74.0, 66.0, 61.8, 57.8 and 54.3 deg in the same order, with vgh from 0.961 to 1.028 V.

Test buffer bench
-----------------

The follower's copy current at detector levels of 1.0 and 1.55 V and the least pin gain between them, under the tester load.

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

The sequencer's bench runs in Icarus, and no analog corner bears on it, so it was not run at the crossings.
