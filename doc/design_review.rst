Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan
in hand. They worked concrete cases through it by hand and reported only faults that they could
show. A second reading of the plan added two cases. The table keeps each case, its severity, the
fix, and the bench whose figure shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Follower current source out of saturation for inputs above 0.29 V at ss_cold, 1.08 V,
       with a 0.20 V input common mode
     - blocking
     - Input common mode moved to 0.05 V (-0.15 to +0.25 V a side), VRT and VRB to +0.25 and
       -0.15 V, comparator input devices lengthened to about 1 um
     - ``headroom`` (headroom at both range ends, every corner)
   * - Outer comparators trimmed at the bus common mode instead of their own threshold, leaving
       6.6 mV of residual offset (one sigma)
     - blocking
     - In calibration each signal gate leaves the bus through a static transmission gate and is
       tied to the tap of its own pair, so both pairs are shorted at their conversion bias
     - ``trim`` (offsets of comparators 1, 2, 14 and 15 at their own thresholds)
   * - CML swing follows VDDCLK, so a crossing 0.2 V from the edge centre moves about 8 ps in the
       aperture step
     - blocking
     - Replica-load servo on the tail current, coupling capacitors at least twenty times the gate
       node, tail and pair sized for 0.1 V of saturation voltage, step toward the middle of the
       supply range
     - ``aperture`` (three input phases), ``servo`` (phase margin)
   * - Switch conducts a twentieth of its on conductance in hold at ff_hot near the bottom of the
       range, giving HD3 near -38 dBc
     - blocking
     - First fixed by a weak-inversion replica on VRB that set the gate low level. Since the
       second round the gate mid level is set and the low level is checked, with a droop limit
       of 1 mV before STROBE met by the hold capacitance
     - ``hold_leak`` (held node change before STROBE at every corner and at 105 C with 1.08 V)
   * - SFDR budget took the peak slope of the gate edge and a power sum of terms that add as
       phasors
     - major
     - Slope of at least 3.3 V/ns over the whole crossing window, three other terms at -52 dBc,
       revised in the second round to 3.8 V/ns and five terms at -57 dBc
     - ``crossing`` (crossing time and least slope), ``sampler`` (242 and 55 MHz)
   * - STROBE fires before the bus settles at the early end, or after the switch reopens at the
       late end
     - major
     - STROBE 350 +- 100 ps after the sampling instant from the CML through about 150 ps of
       chain, bus settled to 0.1 LSB in 250 ps
     - ``decision`` and ``converter`` at every corner
   * - A ramp input turned 3 ps into 24 uV, below the simulator's tolerance, and was read while
       the step's transient was still present
     - major
     - 500 MHz input locked to the clock at three phases, mean of the last ten samples 60 ns after
       each step
     - ``aperture`` (prints the fitted time constant and the peak shift)
   * - CI could not finish in its time with long ramps for the trim search
     - major
     - Trip points found by a search on the input with short transients, 64-sample sampler
       record, CPU time printed by every bench
     - every bench prints ``cpu_s``
   * - The converter ran without mismatch, so a swapped trim bus between two comparators would
       pass every row
     - major
     - The converter's calibration and ramp run with the kit's mismatch libraries and one fixed
       seed at every corner
     - ``converter``
   * - Outer comparators turn the slow edge's common-mode sampling error into about 0.3 LSB at a
       240 MHz full-scale tone, which the slow ramp cannot show
     - major
     - Not built yet. The model must sample each side at its own crossing time and apply each
       comparator's common-mode sensitivity, taken from block simulations at the same corner
     - listed in ``signoff/pending`` under the model

Second round
------------

The first transistor cut was read as a design review, with short decks outside CI on one thread
each, and the revised design was read once more by arithmetic. Cases 12, 18 and 21 belong to the
comparator and its trim, which are not reworked in this tree yet, and each stands in
``signoff/pending`` until it is. Case 19, the engine, is reworked.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gate window near the top of a 0.76 Vpp swing at ff_hot, the sampling instant moving 271 ps
       across the range and SFDR near 35 dB
     - blocking
     - Gate mid level from a replica switch at the input common mode, so the window sits in the
       straight middle of the edge, bench sine of 0.5 V a side, at least 3.8 V/ns over the window
     - ``crossing`` (least slope at each end of the window), ``sampler`` at every corner
   * - Top of the range never tracked at ss, 105 C, 1.08 V with resistors at their best case
     - blocking
     - The centred window of the case above, and the crossed corners run outside CI
     - crossed-corner runs in ``doc/crossed_corners.rst``
   * - A 1.0 Vpp gate swing needs more than the CML can give on 1.08 V, so the servo runs out of
       tail current and the swing follows the rail
     - blocking
     - About 0.8 Vpp at the gate, servoed on the main stage's own common mode against half the
       swing on an rppd fed from VGB, with the pair's input common mode following VDDCLK so that
       tail and pair stay saturated at 1.08 V
     - ``servo`` (swing at 1.08 and 1.18 V at ss_cold, both loops' phase margins)
   * - Trimmed offset truncated by the search, coarse and uneven steps, one code of error at the
       31/32 carry
     - blocking
     - Not built yet: comparator with 8 mV untrimmed sigma, 1.3 mV steps from an input-device
       replica, rounding by a CAL-only unit
     - ``trim``, listed in ``signoff/pending``
   * - CI past an hour, one converter corner about 60 CPU minutes
     - blocking
     - Calibration once a corner with its codes restored in ramp segments that run side by side,
       tolerance loosened only after a recorded comparison, CPU table per bench and corner
     - ``doc/cpu.rst``, ``doc/tolerance.rst``
   * - STROBE trigger replica returns clock-rate current into VRB
     - major
     - The trigger replica sits on a level of its own, and every bench feeds VRT, VRB and VGB
       through 10 ohm
     - every bench through ``flash_core``
   * - Gate level settles with a 350 ns time constant at power-up
     - major
     - Faster gate-level loop that senses the gate mean and drives the bias resistors,
       calibration only after the level has settled
     - ``startup`` (settling time to 1 mV at every corner, with stand-in loads listed in
       ``signoff/pending``)
   * - Aperture bench divides by the input slope at the wrong instant and probes no range end
     - major
     - Phases at -0.15, +0.05 and +0.25 V, each phase's sensitivity from a run with the input
       delayed by 2 ps
     - ``aperture`` (met at tt and ff_hot, missed at ss_cold in the clean CI of c3f9008), the
       planted fault on the gate-level replica written but not wired
       until the row is met at every corner
   * - Hold droop once the window is centred at ff_hot
     - major
     - Droop limit of 1 mV before STROBE at ff_hot and at 105 C with 1.08 V, met by a 30 fF hold
       capacitor beside the follower's gate overlap and a bus that settles within 45 ps
     - ``hold_leak`` at every corner, crossed-corner run at 105 C with 1.08 V
   * - A half-unit rounding source shifts a quarter step the wrong way
     - major
     - Not built yet in the comparator: one full unit on the output that a cleared bit steers to,
       during CAL. The engine's rounding with such a unit is shown with behavioural comparators
     - ``make test`` (balances at 20.4, 20.6, 31.4 and 31.6 codes), the comparator listed in
       ``signoff/pending``
   * - Engine restarts while CAL_START is held, passes unknowns and ends silently at a rail
     - major
     - Start on a rising edge with the detector reset high, reset at time zero, unknown inputs
       read as low, FAULT word that the converter and trim benches check
     - ``make test`` (Icarus cases of start, reset, unknown and stuck decisions)
   * - Benches with stand-in loads and ideal references, decision timed at one comparator
     - major
     - Every front-end bench and ``decision`` run the whole core through ``flash_core`` with its
       wire loads and the real STROBE. Decision at comparators 1, 8 and 15 and codes 0, 32 and 63
       is not built yet
     - ``sampler``, ``aperture``, ``crossing``, ``hold_leak``, ``headroom``, ``decision``
   * - A decision still regenerating when the switch reopens
     - major
     - Not built yet: the 12.5 mV decision within 400 ps of STROBE, a bench that moves the bus
       full scale after 850 ps
     - listed in ``signoff/pending``
   * - Zero-volt sources between the core's rails and the clock buffer
     - minor
     - Sources removed, and a test fails on any ideal source or switch inside a shipped subcircuit
     - ``make test`` (``tests/netlist.test``)
   * - Documents gave no VGB and overstated the decision time, the aperture figure, the encoder's
       reset and the reference currents
     - minor
     - VGB given as 1.5 V, and the decision misses, the pedestal, the unknown reset and the
       trigger's current stated
     - README, ``signoff/pending``
