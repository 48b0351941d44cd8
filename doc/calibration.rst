Calibration engine
==================

The engine (``rtl/calibration.sv``) trims the fifteen comparators at once by a successive
approximation on their six-bit offset-binary codes. A rising edge of CAL_START raises CAL, which
ties each comparator's signal gates to its own taps, and sets every code to 32. Each of the six
bits, from the top, waits two cycles for the trim current to settle and then takes a majority of
three decisions. A comparator that still reads high keeps the bit set. CAL falls and DONE rises 34
clock edges after CAL rises, 66.5 ns at 500 MHz.

The engine needs no rounding step of its own. The search rounds once the comparator adds one unit
of trim current during CAL on the output that a cleared bit steers to, so that each test at code C
is made at C - 1/2. The comparator in this tree has no such unit yet, so its search still keeps
the largest code that reads high, and the Icarus bench shows the rounding with behavioural
comparators that make each test at C - 1/2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clock
     - in
     - CLKOUT of the clock buffer
   * - reset_n
     - in
     - Asynchronous reset, low active, also when held low from time zero
   * - start
     - in
     - CAL_START, a calibration starts on its rising edge
   * - decision[14:0]
     - in
     - THERM[15:1] of the comparators
   * - cal
     - out
     - High during the search
   * - done
     - out
     - High after a calibration or a restore of stored codes
   * - fault[14:0]
     - out
     - Set with DONE for each comparator whose code ended at 0 or 63 or whose decision was unknown
       during the search, cleared when a calibration starts
   * - trim[89:0]
     - out
     - Six bits a comparator, bit 6(k - 1) + b of comparator k

Safe sequences
--------------

The start detector resets to the high state, so a CAL_START held high through reset starts nothing
and one held high for many cycles calibrates once. An unknown decision or CAL_START reads as low,
so no code, state or output is ever unknown, and an unknown decision sets the comparator's FAULT
bit. The logic's top (``rtl/converter_logic.sv``) hands the encoder its comparator bits with
unknowns read as zero, so D[3:0] stays known as well. The converter and trim benches fail when a
FAULT bit is set at the end of calibration.

Tests
-----

``tests/engine.test`` compiles ``tests/calibration_bench.sv`` with the RTL in Icarus and runs one
case a file from ``tests/cases``. The bench drives the wrapper with behavioural comparators that
make each test at C - 1/2, and fails on any unknown output after time zero.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - CAL_START pulse of 3 ns
     - one calibration, DONE 34 cycles after CAL
   * - CAL_START high for 200 cycles
     - one calibration
   * - CAL_START high through reset, then low and high again
     - none during reset, one after the new edge
   * - Two separate pulses
     - two calibrations
   * - Reset held low from time zero
     - every output cleared at 0.7 ns, before the first clock edge at 1 ns
   * - One decision unknown in one vote window, one unknown throughout, one floating
     - no unknown output, FAULT 0908 (hexadecimal), DONE rises
   * - Comparators stuck high and low
     - codes 63 and 0, FAULT 2002
   * - One vote inverted, two votes inverted
     - the majority keeps the bit, two votes carry it
   * - Balances at 20.4, 20.6, 31.4 and 31.6 codes
     - codes 20, 21, 31 and 32
   * - Stored codes restored through ``+trim``
     - the stored codes and DONE, no FAULT
   * - A garbled rounding case, a malformed and a missing case file
     - each fails

The logic bench runs the engine and the encoder on the real-number model, with comparator offsets
inside and past both ends of the trim range, and holds the codes to the rounding and the FAULT
word to the codes at 0 and 63 (``doc/logic.rst``).
