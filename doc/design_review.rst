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
     - Gate low level set by a weak-inversion replica NMOS whose source sits at VRB, fed from VGB
     - ``hold_leak`` (held node change before STROBE at ff_hot)
   * - SFDR budget took the peak slope of the gate edge and a power sum of terms that add as
       phasors
     - major
     - Slope of at least 3.3 V/ns over the whole crossing window, three other terms at -52 dBc
     - ``crossing`` (crossing time and least slope), ``sampler`` (242 MHz); the run near 60 MHz is not made yet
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
