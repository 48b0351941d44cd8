CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit 0777a52 on 8 cores, read from each run's ``cpu_s``. That run took 65.7 minutes. For the
converter and trim (Tcl command benches) ``cpu_s`` is the kernel's count of CPU used by their
ngspice processes. For the decks it is ngspice's total analysis time, which under the CI's load
follows the wall time, so the deck figures read high against their CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - converter
     - 65.7
     - 63.8
     - 66.6
   * - trim, samples 1 and 2
     - 12.8, 14.1
     - 11.7, 11.9
     - 14.3, failed
   * - sampler
     - 18.6
     - 24.1
     - 29.3
   * - aperture
     - stopped after 25.9
     - stopped after 11.2
     - stopped after 12.5
   * - decision
     - 19.4
     - 17.2
     - 19.3
   * - crossing
     - 11.0
     - 10.6
     - 11.2
   * - servo
     - 5.2
     - 4.9
     - 6.0
   * - hold_leak
     - 4.3
     - 4.0
     - 4.4
   * - startup
     - 3.4
     - 2.6
     - 2.7
   * - headroom
     - 0.6
     - 0.5
     - 0.4

The trim run at ff_hot with sample 2 stopped on a ``timestep too small`` in its search before
trim, and the aperture deck stopped at every corner on its own check of the STROBE phase, so
their figures are the time until they stopped (analysis time for the aperture deck).

The crossed-corner benches, each run once, took 0.3 minutes (headroom_slow_hot), 2.5 minutes
(hold_leak_slow_hot), 6.8 minutes (crossing_slow_hot) and 7.1 minutes (crossing_fast_cold).

Single runs over 20 minutes: each converter segment ran 29 to 30 minutes of analysis time under
the CI's load, and the calibration deck 14 to 15. The aperture deck at tt ran 26 minutes of
analysis time before it stopped.

After that run the aperture deck became one transient from the operating point. ``signoff sim``
of it at the final commit, with three runs on an otherwise idle machine, took 1609 CPU s at tt,
904 at ss_cold and 1071 at ff_hot (ngspice's analysis time).

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.
