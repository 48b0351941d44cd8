CPU time
========

The table gives the CPU minutes of each bench and corner in the whole ``.ci/run`` on a clean clone
of commit 475e7ca on 8 cores, read from each run's ``cpu_s``. That run had not finished when this
table was written, so the benches still running then have no figure. For the converter and trim
(Tcl command benches) ``cpu_s`` is the kernel's count of CPU used by their ngspice processes. For
the decks it is ngspice's total analysis time, which under the CI's load follows the wall time: the
converter's own runs report 7100 s of analysis time at tt against 3824 s of CPU, so the deck figures
read up to about twice their CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - converter
     - 63.7
     - failed after 111 minutes of analysis time
     - 61.6
   * - trim, samples 1 and 2
     - 12.8, 13.3
     - 12.8, 12.9
     - 13.2, 13.3
   * - sampler
     - 15.9
     - 20.5
     - 24.8
   * - aperture
     - 23.3
     - still running after about 60 minutes of wall time
     - 15.1
   * - decision
     - 14.7
     - failed after 8.9 (search bracket, mended at the final commit)
     - 12.2
   * - crossing
     - 8.9
     - 8.4
     - 8.6
   * - servo
     - 5.2
     - 5.0
     - 5.1
   * - hold_leak
     - 3.1
     - 2.6
     - 3.3
   * - startup
     - 2.5
     - 2.4
     - 2.6
   * - headroom
     - 0.3
     - 0.3
     - 0.3

The crossed-corner benches, each run once, took 0.3 minutes (headroom_slow_hot) and 2.7 minutes
(hold_leak_slow_hot), 7.3 minutes (crossing_slow_hot). crossing_fast_cold was still running.

Single runs over 20 minutes: each converter segment ran about 25 to 27 minutes of analysis time
at about half a core, and 12 to 14 minutes of CPU; the aperture deck is one run of 15 to over 45
minutes.
