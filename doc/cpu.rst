CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit 443e64d on 8 cores, read from each run's ``cpu_s``. That run took 42.5 minutes. For the
command benches (converter, trim, model) ``cpu_s`` is the kernel's count of CPU used by their
ngspice and Icarus processes. For the decks it is ngspice's total analysis time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - converter, with the model's block runs and ramp
     - 36.1
     - 33.6
     - 34.9
   * - trim, samples 1 and 2
     - 5.8, 6.3
     - 5.1, 5.2
     - 6.5, 6.5
   * - model, samples 1 and 2
     - 5.8, 6.3
     - 5.7, 5.6
     - 5.9, 5.8
   * - sampler
     - 8.5
     - 9.5
     - 11.4
   * - aperture
     - 18.0
     - 8.3
     - 11.3
   * - decision
     - 8.5
     - 7.2
     - 7.4
   * - crossing
     - 4.0
     - 4.1
     - 3.7
   * - servo
     - 3.4
     - 3.9
     - 2.9
   * - hold_leak
     - 1.6
     - 1.3
     - 1.3
   * - startup
     - 0.9
     - 0.8
     - 0.9
   * - headroom
     - 0.3
     - 0.3
     - 0.2

The benches that run once took 1.0 minute (logic), 5.3 minutes (flow), 0.1 minutes
(headroom_slow_hot), 1.1 minutes (hold_leak_slow_hot), 3.0 minutes (crossing_slow_hot) and 3.3
minutes (crossing_fast_cold). The two planted faults ran in 6.5 minutes of wall time, the model
bench at every corner and sample under ``hold_mirror_tenth`` and the logic bench under
``engine_wrong_bit``.

The longest single runs were the aperture deck at tt (18.0 minutes) and the converter's ramp
segments (10.5 to 13.2 minutes), so no ngspice run took more than 20 minutes. The clean CI of
455b3de, with the same circuits and without the model, logic and flow benches, took 62.5 minutes,
the converter 61 to 67 CPU minutes a corner and the aperture deck at tt 35.7 minutes. Every bench
took about half the CPU in the run of 443e64d, the trim bench as well, whose netlist and decks did
not change between the two runs, so the machine and its load set a factor of about two.

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.
