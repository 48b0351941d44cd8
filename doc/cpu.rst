CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit 23bab99 on 8 cores, read from each run's ``cpu_s``. That run took 48.0 minutes. For the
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
     - 52.5
     - 48.2
     - 49.8
   * - trim, samples 1 and 2
     - 10.3, 10.7
     - 8.7, 8.7
     - 10.5, 10.2
   * - sampler
     - 14.7
     - 17.0
     - 20.4
   * - aperture
     - 26.4
     - 11.2
     - 14.2, stopped on its own check
   * - decision
     - 15.1
     - 13.3
     - 12.2
   * - crossing
     - 5.6
     - 5.1
     - 5.2
   * - servo
     - 4.1
     - 3.6
     - 3.7
   * - hold_leak
     - 2.1
     - 1.9
     - 1.7
   * - startup
     - 1.1
     - 1.2
     - 1.3
   * - headroom
     - 0.7
     - 0.6
     - 0.3

The aperture deck at ff_hot ran to its end and then stopped without figures, because its own check
found the held value of the +0.05 V input drifting 0.38 ps over the ten samples before a step,
against 0.3 ps. Its figure is the analysis time that its log gives.

The crossed-corner benches, each run once, took 0.1 minutes (headroom_slow_hot), 1.7 minutes
(hold_leak_slow_hot), 5.3 minutes (crossing_slow_hot) and 5.8 minutes (crossing_fast_cold).

Single runs over 20 minutes: converter segments 0 to 2 ran 20.3 to 23.5 minutes of analysis time
under the CI's load at every corner (segment 3 took 18.3 to 20.0), the aperture deck 26.4 minutes
at tt and the sampler 20.4 minutes at ff_hot.

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.
