Logic bench
===========

The logic bench runs the converter logic (``rtl/converter_logic.sv``, the calibration engine and
the encoder) on the real-number model of the analog core in Icarus. The model's CLKOUT clocks the
logic and its THERM[15:1] feeds it, and the engine's CAL and TRIM[89:0] go back into the model, as
in the product. The bench (``benches/logic_bench.sv``) drives the model's inputs with a 500 MHz
clock and a differential input about the 0.05 V common mode, written every 2 ps.

Three channels run side by side, each with its own model, logic and parameter file. The command
bench (``benches/logic.tcl``) writes the files into the run folder from the nominal set
(``tests/cases/nominal.parameters``) by replacing the offset lines alone, compiles the bench, runs
it and prints ``failures`` and ``reset_unknowns``. An error of the bench, an output cut short or a
summary that does not add up from the channels fails the run.

.. list-table::
   :header-rows: 1

   * - Channel
     - Offsets
     - Balances (trim codes)
   * - nominal
     - all zero
     - 31.5 everywhere
   * - spread
     - (k - 8) × 5.3 mV for comparator k
     - 60.04 down to 2.96, at uneven fractions
   * - ends
     - ±60, ±50 and ±42 mV past either end of the trim range (comparators 1, 2, 4, 5, 10, 12),
       ±41.3 mV a fraction of a code beyond it (13, 14), ±38.5 mV just inside it (7, 8), zero
       elsewhere
     - -14.7 to 77.7

Expected codes
--------------

We take each comparator's threshold from the parameter file with the equations of the model's
interface and the trim codes in force after calibration. With a purely differential input the bus
common mode and each comparator's common-mode term stay at zero, so comparator k trips where the
buffered difference meets the difference of its two taps plus its trimmed offset. The bench finds
that input by bisection. D[3:0] of a conversion must lie between the counts of thresholds below
the sampled input less and plus a guard band of six noise sigmas referred to the input
(6 × noise_v / follower_gain) plus 0.1 mV, so a decision that the model's noise may flip is
accepted either way and every other code is judged exactly.

Conversion n samples at falling clock edge n and its CLKOUT rises 1.5 ns later, when the encoder
registers the thermometer code. The bench reads D[3:0] 1 ps after that CLKOUT edge and holds it to
conversion n. An encoder with one more register failed all 48 step checks of every channel.

The engine must end each comparator at the code nearest its balance of normal operation,
31.5 - (offset + calibration_shift) / step, within half a step and three noise sigmas
(0.5 + 3 × noise_v / step codes, 1.65 codes in the nominal set). A balance beyond the trim range
must end at 0 or 63. The FAULT bit of every comparator must be set exactly when its code is 0 or
63.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Sequence
     - Checks a channel
   * - start_through_reset
     - RST_N low from time zero and released at 20 ns, CAL_START high from time zero to 60 ns.
       No calibration may start, and every output holds its reset value at 100 ns
     - 1
   * - reset_during_calibration
     - A CAL_START pulse starts a search, RST_N falls 20 cycles later with CAL_START high, and
       CAL_START stays high for 20 cycles after the release. The outputs must clear while RST_N is
       low and no search may start after it
     - 3
   * - search
     - A CAL_START pulse of 3 ns. CAL rises, DONE rises 34 cycles later with CAL low, and each
       rises once in the whole run
     - 3
   * - codes, faults
     - The codes and FAULT word after the search, held to the balances above
     - 15 and 15
   * - steps
     - 16 full-scale steps alternating between -0.4 and +0.4 V, then 32 steps between the centres
       of codes 0 and 15, 1 and 14 and so on, in both orders, each edge 100 ps long midway
       between two instants
     - 48
   * - ramps
     - A ramp from -0.4 to +0.4 V and back over 600 conversions each (1.34 mV a conversion), and
       every code seen on each of them
     - 1232
   * - bubbles
     - At the centre of each code, one conversion clean and one with a single bit inverted between
       the model and the logic at every position off the transition. A bubble at least two bits
       from the transition must be corrected exactly. One next to the top one or the lowest zero
       reads the same as one on the other side of a code two apart, so it may move D by one code
     - 226
   * - trim_held
     - The codes, DONE and CAL after all conversions equal those at the end of the search
     - 1

The reset test runs in the same simulation. Every output bit of ``converter_logic`` (CAL, DONE,
FAULT, TRIM and D, 111 bits) is sampled 1 ps after time zero, every 100 ps after that and at every
change after time zero, and each bit that was ever unknown or floating counts once in
``reset_unknowns``. RST_N is low from time zero in every channel. With the encoder given the port's
reset instead of the copy that ``converter_logic`` makes, the test reads 12 unknown bits (D[3:0]
of each channel until the first CLKOUT edge).

Not covered here are unknown or floating comparator decisions and the restore of stored codes,
which the engine's Icarus cases cover (``doc/calibration.rst``), and the routed logic.

Results
-------

``signoff sim signoff/crossclockflash.toml logic --corner tt`` gave the figures below, from the
model with its nominal parameter set and the channels' offsets. The model's comparator noise is an
estimate (noise_v of 0.5 mV in the nominal set). Two such runs on a shared machine took 65 and
92 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - failures
     - at most 0 checks
     - 0 of 4632
   * - reset_unknowns
     - at most 0 bits
     - 0

.. list-table::
   :header-rows: 1

   * - Channel
     - Codes found, comparators 1 to 15
     - FAULT
   * - nominal
     - 32 32 32 32 32 31 32 32 32 32 32 31 32 31 31
     - 0000
   * - spread
     - 60 56 52 48 44 40 36 31 28 23 19 15 12 7 3
     - 0000
   * - ends
     - 63 0 32 63 0 32 2 61 31 0 31 63 0 63 31
     - 3a1b

In the spread channel 13 of the 15 codes are the nearest code, and comparators 9 (balance 27.42)
and 13 (11.12) end one code higher, which the noise allows. In the ends channel the eight
comparators at 0 or 63 carry their FAULT bits and the two just inside the range (codes 2 and 61)
do not.

The planted fault ``tests/faults/engine_wrong_bit.patch`` makes the engine keep a bit when the
majority of its three decisions reads low. On a patched copy the same bench gave 428 failures:
every code ended at 0 or 63 with FAULT 7fff in all three channels, and the shifted thresholds then
failed steps, ramps and bubbles as well.
