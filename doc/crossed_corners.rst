Crossed corners
===============

The locked corners pair slow transistors with cold and fast ones with heat. We ran each block's
shortest bench once outside CI at the crossings that the specification's ranges allow: slow
transistors at 105 C and 1.08 V, fast transistors at -40 C and 1.32 V, each with resistors and
capacitors at their worst and at their best case. Every run is schematic with estimated wire loads
and seed 1, on the clock buffer with a 2 um ramp capacitor (the committed one is 2.5 um, which
moves STROBE about 15 ps later).

Where a block missed a row there, the case is kept as a row of ``signoff/crossclockflash.toml``
whose command bench (``scripts/crossed.tcl``) sets the crossed corner itself, and the row stands
in ``signoff/pending`` until it is met.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (bench)
     - ss, 105 C, 1.08 V, wcs
     - ss, 105 C, 1.08 V, bcs
     - ff, -40 C, 1.32 V, bcs
     - ff, -40 C, 1.32 V, wcs
   * - Follower headroom at the top of the range, mV (headroom)
     - 21.4
     - **-5.8**
     - 330.4
     - 356.3
   * - Ladder to bus common mode, mV (headroom)
     - 0.98
     - **1.65**
     - 0.22
     - 0.25
   * - Bus time constant, ps (headroom)
     - 96.6
     - 85.7
     - 60.3
     - 68.1
   * - Hold leakage before STROBE, mV (hold_leak)
     - **-1.63**
     - not measured, STROBE never rose on an earlier clock buffer
     - not run
     - not run
   * - STROBE after the latest and the earliest instant, ps (crossing)
     - not run
     - 256 and 375
     - not run
     - 352 and **459**
   * - Least gate slope over the window, V/ns (crossing)
     - not run
     - **2.95**
     - not run
     - **3.25**
   * - GATE high above the top threshold, V (crossing)
     - not run
     - 0.16
     - not run
     - 0.18
   * - Gate level settled to 1 mV after VGB, ns (startup)
     - not run
     - not run
     - 138
     - not run

Figures in bold miss the limit of the matching row at the locked corners.

What failed
-----------

- At ss, 105 C, 1.08 V with passives at their best case, the follower's current source leaves
  saturation at the top of the input range, and the ladder's common mode moves 1.65 mV from the
  bus. Both are kept as rows (``headroom_slow_hot``).
- At ss, 105 C, 1.08 V with passives at their worst case, the held value of the bottom input
  droops 1.63 mV before STROBE. This is kept as a row (``hold_leak_slow_hot``).
- At ff, -40 C, 1.32 V with passives at their worst case, STROBE comes up to 459 ps after the
  earliest instant, past the 450 ps end of its window (``crossing_fast_cold``).
- With fast transistors at 105 C and 1.08 V (passives at their best case) the same droop is
  0.73 mV, within the 1 mV limit.
- The least gate slope misses 3.8 V/ns at both crossings where the crossing bench ran, as it does at
  the locked corners.
- The top of the range is tracked at both crossings that the crossing bench ran, which the first
  clock buffer failed at ss, 105 C, 1.08 V.

The comparator's decision bench, the servo and the sampler were not run at the crossed corners, and
neither were the runs marked not run above. On the schematic comparator, with STROBE from the clock
buffer and one kit inverter as load, every comparator fails the 800 ps decision at 12.5 mV
overdrive at ss, 105 C, 1.08 V with passives at their worst case, comparator 1 at code 32
included. At the locked corner ss_cold comparator 8 fails it at trim codes 0, 32 and 63 and
comparator 15 at code 63. The tree keeps no bench for these cases, and they stand in
``decision_cases`` of ``signoff/pending``.

After the CML stage and hold buffer rework
------------------------------------------

The crossed rows of the configuration ran again in the clean CI of commit 0777a52, with the CML
common mode on VDDCLK, the 180 um follower, the 30 fF hold capacitor and a 1.8 um ramp capacitor.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Crossed corner
     - Figure
     - Limit
   * - follower_headroom_slow_hot (headroom_slow_hot)
     - ss, 105 C, 1.08 V, bcs
     - 17.0 mV
     - at least 0
   * - ladder_common_mode_slow_hot (headroom_slow_hot)
     - ss, 105 C, 1.08 V, bcs
     - 1.13 mV
     - at most 1.5
   * - hold_leak_low_slow_hot (hold_leak_slow_hot)
     - ss, 105 C, 1.08 V, wcs
     - -0.57 mV
     - at least -1
   * - strobe_late_slow_hot (crossing_slow_hot)
     - ss, 105 C, 1.08 V, bcs
     - 391 ps
     - at most 450
   * - edge_slope_slow_hot (crossing_slow_hot)
     - ss, 105 C, 1.08 V, bcs
     - **2.53 V/ns**
     - at least 3.8
   * - top_tracked_slow_hot (crossing_slow_hot)
     - ss, 105 C, 1.08 V, bcs
     - 0.115 V
     - at least 0
   * - strobe_late_fast_cold (crossing_fast_cold)
     - ff, -40 C, 1.32 V, wcs
     - 444 ps
     - at most 450
   * - edge_slope_fast_cold (crossing_fast_cold)
     - ff, -40 C, 1.32 V, wcs
     - 4.06 V/ns
     - at least 3.8
   * - top_tracked_fast_cold (crossing_fast_cold)
     - ff, -40 C, 1.32 V, wcs
     - 0.205 V
     - at least 0

Only the gate slope at ss, 105 C, 1.08 V still misses its row, and it stands in
``signoff/pending``. The latch reset of the comparator was widened after that run, which adds a
little load on STROBE. With it ``crossing_fast_cold`` put STROBE 447 ps after the earliest instant
(``signoff sim``), 3 ps inside its window.

With the gate-level loop that senses the gate mean, ``signoff sim`` at the final commit's clock
buffer gives 447.6 ps and 4.03 V/ns in ``crossing_fast_cold``, 399 ps and 2.52 V/ns in
``crossing_slow_hot``, and -0.33 mV in ``hold_leak_slow_hot``. ``headroom_slow_hot`` was not rerun.
