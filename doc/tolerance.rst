Simulator tolerance of the converter and trim benches
=====================================================

The converter bench calibrates once and then runs four ramp segments side by side, each restoring
the trim codes through the logic. The trim bench runs the engine and three input searches. Every
run takes the configuration's tolerance, ``reltol=1e-4`` with ``method=gear``. A run may take a
looser setting only where a comparison at tt against that setting shows the same trim codes from
the calibration, the same code at every conversion of a ramp segment, sampling instants within
0.1 ps and trip points within 0.25 mV.

We ran the comparison outside CI at tt with mismatch seed 1, on the schematic netlists with the
clock buffer whose gate swings 0.03 to 0.86 V. Each run was one ngspice process on one thread,
beside up to seven other runs on 8 cores. CPU is ngspice's analysis time.

Calibration
-----------

The calibration deck runs 84 ns with CAL_START at 12 ns. Instants are the falling crossings of
GATE through 0.4435 V in all 42 cycles.

.. list-table::
   :header-rows: 1

   * - Options
     - Trim codes
     - DONE
     - Largest instant difference
     - CPU
   * - ``reltol=1e-4`` gear
     - reference
     - 78.3911 ns
     - reference
     - 673 s
   * - ``reltol=1e-4`` gear, KLU
     - all 15 equal
     - 78.3911 ns
     - 0.118 ps
     - 654 s
   * - ``reltol=1e-3`` gear, KLU
     - comparator 14 at 23 against 24
     - 78.3926 ns
     - 2.94 ps
     - 286 s

Ramp segment
------------

Segment 3 runs 98 ns with the codes restored and 42 conversions from 0.212 to 0.401 V.

.. list-table::
   :header-rows: 1

   * - Options
     - Codes
     - Largest instant difference
     - Power
     - CPU
   * - ``reltol=1e-4`` gear
     - reference
     - reference
     - 9.617 mW
     - 808 s
   * - ``reltol=1e-4`` gear, KLU
     - all equal
     - 0.141 ps
     - 9.617 mW
     - 795 s
   * - ``reltol=1e-3`` gear, KLU
     - 2 differ, at 0.223 and 0.354 V
     - 4.66 ps
     - 9.604 mW
     - 323 s

Trim search
-----------

With ``reltol=1e-3`` and KLU the search deck's operating point failed in gmin and source stepping,
and its transient operating point made no progress in four minutes of CPU, so the run was stopped.

Trim search settling
--------------------

This and the next section were run on a version of the trim bench that builds the real clock
buffer, bias, sampler and hold buffer from ``flash_core`` around the fifteen comparators. That
version costs about 2400 CPU seconds a sample and corner, so the committed bench still strobes from
an ideal 50 ps pulse, as at the last landing, until the search is reworked with the comparator.
Each search step is a transient from the operating point with the real clock buffer. We ran the
untrimmed search (eight steps) once reading the decision after the second STROBE edge in a 4.6 ns
transient, and once after the third edge in a 6.8 ns transient, both at ``reltol=1e-4``.

.. list-table::
   :header-rows: 1

   * - Decision read
     - Trip points against the third edge
     - CPU
   * - after the third STROBE edge
     - reference
     - 527 s
   * - after the second STROBE edge
     - 1.0 to 2.5 mV apart, every comparator
     - 391 s

The shorter settling fails by far, so the bench reads the third edge. The size of the difference
also shows that the decisions are not yet steady after three cycles from the operating point.

Trim search in one transient
----------------------------

The bench's search restarts the clock buffer from its operating point in every step. We tried each
search as one transient instead. The run halts with ``stop when time`` 0.8 ns after a STROBE edge,
the deck reads every comparator, halves its step, alters its two search sources and resumes, so
the clock buffer and bias run on. A short deck first showed that ngspice 45 applies ``alter`` of a
DC source from the halt on. Its node read 0, 0.3 and 0.7 V at three halts with the source altered
between them. ngspice prints ``doAnalyses: pause requested`` at every halt, which the bench's log
check counts as a failure, so such a deck needs the planned halts taken out of the check.

We ran the untrimmed search (code 32, eight steps, first decision after the third STROBE edge) at
tt with mismatch seed 1 with two cycles a step and with one cycle a step, and repeated the search
in the same transient. The table gives the largest trip-point difference over the fifteen
comparators.

.. list-table::
   :header-rows: 1

   * - Search
     - STROBE edges read
     - Against the bench
     - Against the search before
     - CPU
   * - bench, each step from the operating point
     - the third, eight times
     - reference
     -
     - 415 s
   * - two cycles a step, first
     - 3 to 17
     - 12.5 mV
     -
     - 551 s for both
   * - two cycles a step, second
     - 21 to 35
     - 13.0 mV
     - 8.0 mV
     -
   * - one cycle a step, first
     - 3 to 10
     - 8.0 mV
     -
     - 578 s for all four
   * - one cycle a step, second
     - 12 to 19
     - 13.0 mV
     - 10.5 mV
     -
   * - one cycle a step, third
     - 21 to 28
     - 13.0 mV
     - 5.0 mV
     -
   * - one cycle a step, fourth
     - 30 to 37
     - 12.5 mV
     - 5.0 mV
     -

Every search in one transient differs from the bench by more than 0.25 mV at all fifteen
comparators. The fourth search with one cycle a step and the second with two cycles a step,
both after the twentieth edge, still differ by up to 5.0 mV, at 14 of the 15 comparators.

The spread comes from the comparators. In one more transient at the same corner and seed we held
code 32, let the clock run 24 cycles and then set every comparator's input 20 mV above its trip
point from the fourth search for one cycle, then at a test input for one cycle, then 20 mV below
the trip point for one cycle and at the same test input again. The table counts the comparators
whose two test decisions differ. Every one that differs decided against its previous decision,
and none followed it.

.. list-table::
   :header-rows: 1

   * - Test input from the trip point
     - Comparators deciding against the previous decision
   * - -8 mV
     - 0
   * - -4 mV
     - 2
   * - -1.5 mV
     - 6
   * - -0.5 mV
     - 8
   * - +0.5 mV
     - 12
   * - +1.5 mV
     - 11
   * - +4 mV
     - 7
   * - +8 mV
     - 0

At 500 MS/s a decision depends on the one before by more than 4 mV at 9 of the 15 comparators and
by less than 8 mV at all of them. A binary search under a running clock therefore ends anywhere in
that band, so the bench keeps its search from the operating point, whose steps carry no earlier
decision. Its offsets describe the first decisions from the operating point, and the trip points
under a running clock lie up to 13 mV from them.

Outcome
-------

No tolerance candidate passes, and neither does the shorter search. KLU alone keeps every code
but moves sampling instants by 0.12 to 0.14 ps and saves 2 to 3 % of CPU, and ``reltol=1e-3``
changes codes. Both benches keep the configuration's tolerance. On the first clock buffer the same calibration at ``reltol=1e-3`` with KLU let GATE grow
to about 100 V, so a looser tolerance also needs its run checked for divergence, which the
converter now does on GATE in every run.

Sampler and aperture
--------------------

The sampler and aperture decks were compared outside CI at tt on the whole core, before their last
changes to the clock buffer, at ``reltol=1e-4`` (gear, default solver) against ``reltol=1e-3``
with KLU.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``reltol=1e-4``
     - ``reltol=1e-3`` with KLU
   * - sampler SFDR at 242 MHz
     - 38.34 dB, 1277 CPU s
     - 38.42 dB, 490 CPU s
   * - sampler, largest single-sample difference
     - reference
     - 1.22 mV
   * - aperture, held-value change per ps at -0.15 V and +0.25 V
     - 0.4438 and 0.8218 mV
     - 0.4482 and 0.8408 mV
   * - aperture, held values and shift
     - reference
     - within 0.7 mV, shift within 0.3 ps

Both decks take the looser setting. The aperture's 0.3 ps is more than the 0.1 ps that the
converter's comparison allows for sampling instants, but it is a tenth of the aperture limit, and
the shifts that the bench now reads are 17 to 44 ps.
