CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit b843719 on 8 cores, read from each run's ``cpu_s``. That run took 69.4 minutes. For the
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
     - 72.9
     - 67.0
     - 69.5
   * - trim, samples 1 and 2
     - 15.1, 15.4
     - 12.8, 12.6
     - 16.1, 15.7
   * - sampler
     - 19.0
     - 22.7
     - 28.3
   * - aperture
     - 35.9
     - 16.9
     - 22.2, stopped on its own check
   * - decision
     - 20.6
     - 19.2
     - 18.0
   * - crossing
     - 9.1
     - 8.9
     - 8.6
   * - servo
     - 5.9
     - 5.6
     - 5.3
   * - hold_leak
     - 3.6
     - 3.0
     - 3.1
   * - startup
     - 2.4
     - 2.2
     - 2.5
   * - headroom
     - 0.9
     - 1.0
     - 0.4

The aperture deck at ff_hot ran to its end and then stopped without figures, because its own check
found the held value of the +0.05 V input drifting 0.38 ps over the ten samples before a step,
against 0.3 ps.

The crossed-corner benches, each run once, took 0.3 minutes (headroom_slow_hot), 2.6 minutes
(hold_leak_slow_hot), 7.2 minutes (crossing_slow_hot) and 8.5 minutes (crossing_fast_cold).

Single runs over 20 minutes: each converter segment ran 24 to 32 minutes of analysis time under
the CI's load, the aperture deck 36 minutes at tt and 22 at ff_hot, the sampler 23 and 28 minutes
at ss_cold and ff_hot, and the decision deck 21 minutes at tt.

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.
