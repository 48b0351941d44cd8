crossclockflash datasheet
=========================

crossclockflash is a 4-bit, 500 MS/s flash ADC macro on IHP SG13G2 with sg13_lv devices only. A
500 MHz sine from the chip's LC oscillator reaches the differential NMOS track-and-hold through one
resistor-loaded CML stage whose outputs are AC-coupled to the switch gates. The gate level comes
from a replica of the switch biased from VGB and the CML swing from a replica-load servo, so
neither follows the rail. A supply step on the clock path therefore moves the sampling instant by
picoseconds, where an inverter chain on the same supply moves it by tens. A PMOS source follower
drives the held value onto a bus that feeds fifteen StrongARM comparators, each with a 6-bit trim
current that a calibration engine sets by a successive-approximation search with the inputs
shorted to the comparator's own taps. A bubble-correcting encoder gives the registered code
D[3:0].

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supplies VDD and VDDCLK
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Sample rate
     - 500 MS/s, set by the clock sine
   * - Clock CKP, CKN
     - 500 MHz sine, 0.5 V a side about 0.6 V, through 50 ohm
   * - Full scale
     - 0.8 Vpp differential, -0.15 to +0.25 V a side about a 0.05 V common mode
   * - LSB
     - 50 mV differential
   * - VRT, VRB
     - +0.25 V and -0.15 V, each through 10 ohm
   * - VGB
     - 1.5 V at every corner

Pins
----

The analog top is ``flash_core`` (``spice/flash_core.spice``) and the logic is
``converter_logic`` (``rtl/converter_logic.sv``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Core supply and ground
   * - VDDCLK
     - supply
     - Clock-path supply of the CML stage
   * - VGB
     - in
     - Gate-bias reference of the gate level, the swing servo and every bias current
   * - VRT, VRB
     - in
     - Top and bottom of the input-domain full scale
   * - INP, INN
     - in
     - Differential input
   * - CKP, CKN
     - in
     - Differential sine clock
   * - CAL
     - in
     - From the engine, ties each comparator's signal gates to its own taps
   * - TRIM[89:0]
     - in
     - From the engine, six bits a comparator, bit 6(k - 1) + b of comparator k
   * - THERM[15:1]
     - out
     - Comparator decisions, high when the input lies above the comparator's threshold
   * - CLKOUT
     - out
     - Clock of the logic, 1.5 ns after the sampling instant
   * - CAL_START
     - in (logic)
     - A rising edge starts a calibration
   * - RST_N
     - in (logic)
     - Asynchronous reset, low active, also when held low from time zero
   * - DONE
     - out (logic)
     - High after a calibration or a restore of stored codes
   * - FAULT[14:0]
     - out (logic)
     - A comparator whose code ended at 0 or 63 or whose decision was unknown
   * - D[3:0]
     - out (logic)
     - Output code, registered on CLKOUT

Normal operation
----------------

Each conversion takes one 2 ns cycle of the clock. The sampling instant is the falling crossing of
GATE through the switch threshold.

.. list-table::
   :header-rows: 1

   * - Time after the sampling instant
     - Event
   * - 0
     - GATE falls and the hold capacitors keep the input
   * - 0 to 250 ps
     - The hold buffer settles the bus
   * - 250 to 450 ps
     - STROBE rises and the comparators decide
   * - 850 ps
     - The switches reopen
   * - 1.5 ns
     - CLKOUT captures THERM[15:1] in the encoder

Calibration
-----------

After the supplies and VGB arrive, the gate level settles within 200 ns, and CAL_START may rise
after that. On its rising edge the engine raises CAL, sets every code to 32 and searches the six
bits of all fifteen codes at once, two settling cycles and three votes a bit. CAL falls and DONE
rises 34 clock edges after CAL rose. Stored codes can be restored instead of a calibration, and
``doc/calibration.rst`` gives the engine's ports and its safe sequences.
