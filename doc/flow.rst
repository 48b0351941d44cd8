Logic through the stock flow
============================

The converter logic (``rtl/converter_logic.sv``, the calibration engine and the output encoder) is
taken through OpenROAD-flow-scripts on the ihp-sg13g2 platform from synthesis to detailed routing
by ``benches/flow.tcl``. The bench writes the design configuration, the SDC and two small Tcl
files for tracks and global routing into its run folder, runs ``make route`` with ``WORK_HOME`` in
that folder, and then times the routed block in one OpenROAD session. It prints
``route_violations``, ``setup_slack_ns`` and ``hold_slack_ns`` (each the worst of the slow and
fast corners), the slack of each corner and ``cpu_s``. A failed step, a missing report, a
warning of ``check_setup`` or a figure that does not parse stops it with a non-zero exit. The
parsing is tested in ``tests/flow.test``.

Synthesis with ``read_slang`` gives 1,177 cells at 4dd71d0, of which 158 are flip-flops (17,550
um2), and after repair and routing the cells cover 23,150 um2, 40 % of the core.

Encoder timing
--------------

The encoder counts the ones of the bubble-corrected thermometer code. THERM leaves the logic 1 ns
of the cycle, and at the slow corner with the derate the whole count took 2.67 ns, so the first
routed run (commit d83846b) missed setup by 1.36 ns on this path. The count is now made in three
groups of five levels ahead of the register, and the three group counts are added after it. D
still changes on the edge that captures THERM, and it must settle within the rest of the cycle,
which the outputs are given. For 40,000 clock cycles in Icarus, the first 32,768 of them every THERM
word once, D of the split encoder equals D of the former one at every cycle.

Constraints
-----------

The clock is ``clock`` (CLKOUT) at 2 ns. Every port is driven by ``sg13g2_buf_4`` and every output
carries 10 fF. A derate of 0.95 early and 1.05 late is set on cell and net delays in the SDC, so
the flow's own repair sees it as well, and the bench fails unless the constraints read back from
the timer carry both factors.

.. list-table::
   :header-rows: 1

   * - Ports
     - Input or output delay, max and min
     - Reason
   * - decision[14:0] (THERM[15:1])
     - 1.88 ns and 0.77 ns
     - THERM settles within 450 ps of STROBE and 800 ps of decision after the sampling instant,
       and changes no sooner than the next STROBE, 250 ps after the next instant. CLKOUT rises
       1.37 to 1.48 ns after the instant (``signoff sim`` of crossing at tt)
   * - cal_start, reset_n
     - 0.5 ns and 0 ns
     - the engine takes both on the next edge, so whatever drives them must launch them from
       CLKOUT and reach the macro within 0.5 ns
   * - stored[89:0], restore
     - false path
     - set before reset ends and held from then on
   * - trim[89:0], cal, done, fault[14:0], code[3:0] (TRIM, CAL, DONE, FAULT, D)
     - 0 ns and 0 ns
     - the outputs have the rest of the cycle

Every delay counts from CLKOUT at the clock port, so the clock tree (about 0.5 ns at the slow
corner) adds to the setup budget of the inputs and to the hold that they need. The window of
CAL_START and RST_N is our own requirement on the logic that drives them, not a figure of the
analog core. Recovery and removal of the asynchronous reset are timed with it.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs both corners, from the platform's SLOW_LIB_FILES (1.08 V, 125 C) and
       FAST_LIB_FILES (1.32 V, -40 C)
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold repair aims above zero
   * - DONT_USE_CELLS
     - the three sg13g2_dlygate4 cells, beside the platform's list
     - a delay cell of 0.7 ns at the slow corner, placed for hold where THERM also feeds the
       encoder, cost that path its setup
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.65
     - at 40 % the detailed router started from 678 violations on Metal2 and Metal3
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - less congestion ahead of the detailed router
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - NUM_CORES
     - 1
     - one thread for every tool

The routed block is extracted with the platform's OpenRCX rules, which have one nominal corner, so
both Liberty corners are timed on the same parasitics and the derate covers the nets as well.

Results
-------

The figures come from ``signoff sim signoff/crossclockflash.toml flow --corner tt``, with the
routed layout of the logic extracted by OpenRCX. The first two runs took THERM to settle 1.0 ns
after a CLKOUT edge and to change at the edge itself. The third takes the window that the analog
core gives (Constraints above) on the RTL of 4dd71d0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - d83846b, slow
     - d83846b, fast
     - 4dd71d0, slow
     - 4dd71d0, fast
     - THERM window, slow
     - THERM window, fast
   * - Detailed router violations after routing
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Setup slack, ns
     - at least 0
     - -1.3641
     - 0.0652
     - -0.0580
     - 0.6044
     - -0.8389
     - -0.2517
   * - Hold slack, ns
     - at least 0
     - 0.0491
     - 0.0173
     - 0.1076
     - 0.0355
     - 0.1913
     - 0.0677
   * - CPU, s
     - 900
     - 350.2
     - 350.2
     - 397.1
     - 397.1
     - 299.7
     - 299.7

The CPU time is that of the whole bench, the flow and the timing run together, so both corner
columns give it. It is 5 to 6.6 minutes against the budget of 15, and the detailed router takes
most of it.

Setup
-----

The routing and hold rows are met, and the setup row is not. THERM settles as late as 1.88 ns
after a CLKOUT edge, so a THERM path has 0.12 ns and the clock tree's 0.55 ns at the slow corner
before the next edge reaches its register. The worst path runs from THERM through the engine's
vote logic into a trim register and misses by 0.84 ns at the slow corner, and the paths into the
encoder's group counts are as close. Within the earlier window of 1.0 ns the same logic missed by
0.058 ns, on the addition of the group counts after their register.

A register that captures THERM on CLKOUT ahead of the engine and the encoder would leave each of
these paths a whole cycle. D would then come one cycle later, and the engine would wait one more
cycle a bit so that each vote still sees two cycles of settled trim. Neither is built, and the row
stays in ``signoff/pending`` with the figure of the third run.

Runs outside CI
---------------

The following ran with the same bench in folders of their own, on RTL or settings that were not
kept:

- With CAL_START in THERM's window of 1.0 ns, the start reached the more than a hundred flops that
  it loads 0.03 ns late, and the hold repair left the paths from THERM into the vote counters
  0.25 ns short at the slow corner.
- An encoder that reads the top of the corrected levels as a one-hot word met the THERM path. It
  reads the same code for every THERM word that is a thermometer code after bubble correction,
  but not for the others. The engine test ``rounding`` reads D with every comparator balanced at
  zero input, where THERM alternates, and expects the count of 8, so that encoder fails it.
- The whole count written as a balanced tree of adders was no shorter than the chain (1.97 ns
  short before repair against 1.77 ns), because ABC restructures it either way.
  ABC_CLOCK_PERIOD_IN_PS at 700 ps gave the same cell count and area.
- The count split into levels 1 to 10 and 11 to 15, with the delay cells still in use, missed
  setup by 0.77 ns at the slow corner.
- The split into three groups with the delay cells in use missed setup by 0.10 ns at the slow
  corner on a THERM path through a 0.70 ns delay cell, and hold by 0.05 ns.
- At 4dd71d0, ports left without buffers (DONT_BUFFER_PORTS) missed setup by 0.12 ns on the
  engine's trim update, a setup margin of 0.1 ns for the repair (SETUP_SLACK_MARGIN) by 0.18 ns,
  and both together by 0.20 ns, each on a path that met in the committed run.
- Buffers on the input ports alone (BUFFER_PORTS_ARGS = -inputs) met the path to D but missed
  setup by 0.097 ns from THERM into the group counts. With HOLD_SLACK_MARGIN at 0.02 ns as well,
  the worst was the engine's update of the trim codes from its phase register, 0.048 ns short.
