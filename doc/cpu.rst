CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit 455b3de on 8 cores, read from each run's ``cpu_s``. That run took 62.5 minutes. For the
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
     - 67.0
     - 61.4
     - 63.9
   * - trim, samples 1 and 2
     - 12.9, 13.2
     - 10.9, 11.0
     - 14.0, 13.6
   * - sampler
     - 17.3
     - 20.3
     - 24.7
   * - aperture
     - 35.7
     - 14.9
     - 20.4
   * - decision
     - 19.1
     - 16.7
     - 16.1
   * - crossing
     - 7.8
     - 6.9
     - 7.0
   * - servo
     - 5.4
     - 5.7
     - 5.2
   * - hold_leak
     - 2.8
     - 2.7
     - 2.9
   * - startup
     - 1.7
     - 1.7
     - 1.8
   * - headroom
     - 0.9
     - 0.9
     - 0.3

The crossed-corner benches, each run once, took 0.2 minutes (headroom_slow_hot), 2.3 minutes
(hold_leak_slow_hot), 6.2 minutes (crossing_slow_hot) and 7.4 minutes (crossing_fast_cold).

Every bench took more CPU than in the clean CI of 23bab99 (48.0 minutes), the converter 61 to
67 minutes a corner against 48 to 53. The trim runs rose too, from 8.7 to 10.7 minutes to 10.9 to
14.0, and their netlist holds the comparators alone and not ``flash_core``, whose two zero-volt
sources are the one change to the circuit between the two runs.

Single runs over 20 minutes: every converter ramp segment at every corner ran 22.0 to 28.5
minutes of analysis time under the CI's load (its calibration run took 13.6 to 15.7), the
aperture deck 35.7 minutes at tt and 20.4 at ff_hot, and the sampler 20.3 minutes at ss_cold and
24.7 at ff_hot.

We profiled the first 12 ns of ramp segment 0 of the converter at tt, as the clean CI of 0777a52
wrote it, with ``rusage all`` on an idle machine. Of 103 s of transient analysis, 92.5 s went to
loading the matrix, 5.2 s to factoring and 1.8 s to solving. The step took 977 accepted and 461
rejected time points with 5289 iterations. Without the logic's bridges and with the trim codes
from DC sources it took 938 accepted and 447 rejected points and 97 s. The segment's cost is
therefore the evaluation of its PSP transistors, about 1,260 of them, 1,185 in the comparators.

Benches added after that run
----------------------------

The model, logic and flow benches and the converter's model runs were added after the clean CI of
455b3de and have not yet run in a whole CI. Their CPU comes from ``signoff sim`` runs at one
corner each, with few other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Run
   * - model, samples 1 and 2
     - 8.3, 8.8 at tt, 8.1, 7.9 at ss_cold, 9.0, 9.1 at ff_hot
     - ``signoff sim`` of model at each corner, both samples side by side
   * - logic
     - 1.0
     - ``signoff sim`` of logic
   * - converter, with the model's block runs and ramp
     - 33.9 at tt
     - ``signoff sim`` of converter at tt

The planted fault ``hold_mirror_tenth`` reruns the model bench at every corner and sample, so it
adds about as much again as the model bench. The longest single run of the model bench is its
sampling-instant deck, about 3 CPU minutes.
