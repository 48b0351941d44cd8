CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit c3f9008 on 8 cores, read from each run's ``cpu_s``. That run took 61.3 minutes. For the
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
     - 64.0
     - 58.0
     - 60.9
   * - trim, samples 1 and 2
     - 14.0, 14.5
     - 11.6, 11.7
     - 13.9, 14.3
   * - sampler
     - 16.7
     - 19.0
     - 23.1
   * - aperture
     - 32.1
     - 15.3
     - 19.6
   * - decision
     - 17.9
     - 16.0
     - 16.2
   * - crossing
     - 8.7
     - 7.2
     - 6.9
   * - servo
     - 5.6
     - 5.7
     - 5.1
   * - hold_leak
     - 2.9
     - 2.6
     - 2.7
   * - startup
     - 2.1
     - 1.7
     - 2.2
   * - headroom
     - 0.8
     - 0.9
     - 0.4

The crossed-corner benches, each run once, took 0.2 minutes (headroom_slow_hot), 2.4 minutes
(hold_leak_slow_hot), 6.3 minutes (crossing_slow_hot) and 7.1 minutes (crossing_fast_cold).

Every bench took more CPU than in the clean CI of 23bab99 (48.0 minutes), the converter 58 to
64 minutes a corner against 48 to 53. The trim runs rose too, from 8.7 to 10.7 minutes to 11.6 to
14.5, and their netlist holds the comparators alone and not ``flash_core``, whose two zero-volt
sources are the one change to the circuit between the two runs.

Single runs over 20 minutes: every converter ramp segment at every corner ran 20.2 to 28.0
minutes of analysis time under the CI's load (its calibration run took 13.2 to 14.1), the
aperture deck 32.1 minutes at tt and the sampler 23.1 minutes at ff_hot.

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.
