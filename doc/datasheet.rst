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
     - Clock of the logic, the inverse of STROBE, rising about 1.4 ns after the sampling instant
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
     - Output code, from registers clocked by CLKOUT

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
     - STROBE rises and the comparators decide within 800 ps
   * - 850 ps
     - The switches reopen
   * - 1.37 to 1.48 ns
     - CLKOUT rises and the logic captures THERM[15:1] (``signoff sim`` of crossing at tt)

Calibration
-----------

After the supplies and VGB arrive, the gate level settles within 200 ns, and CAL_START may rise
after that. On its rising edge the engine raises CAL, sets every code to 32 and searches the six
bits of all fifteen codes at once, two settling cycles and three votes a bit. CAL falls and DONE
rises 34 clock edges after CAL rose. Stored codes can be restored instead of a calibration, and
``doc/calibration.rst`` gives the engine's ports and its safe sequences.

Performance
-----------

Every figure of the first table comes from the schematic netlists of the cells, with estimated
wire loads, in the whole ``.ci/run`` on a clean clone of commit c3f9008 with an empty HOME (``signoff run`` of
``signoff/crossclockflash.toml``), which took 61.3 minutes on 8 cores. The clean CIs of commits
455b3de and 443e64d gave the same values. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C). The converter and trim runs use the
kit's mismatch libraries with fixed seeds. Nothing is extracted from a layout yet.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Distinct codes (converter)
     - at least 16
     - 16
     - 16
     - 16
   * - Largest transition error, endpoint fit (converter)
     - at most 0.35 LSB
     - 0.154 LSB
     - 0.256 LSB
     - 0.126 LSB
   * - Ramp step (converter)
     - at most 0.1 LSB
     - 0.090 LSB
     - 0.090 LSB
     - 0.089 LSB
   * - Power, 500 MS/s (converter)
     - at most 15 mW at tt
     - 11.93 mW
     - 8.88 mW
     - 15.25 mW
   * - Overlap conversions that differ between segments (converter)
     - none
     - 0
     - 0
     - 0
   * - Gate level drift before CAL_START (converter)
     - at most 1 mV
     - 1.11 mV
     - 0.14 mV
     - 31.2 mV
   * - Sampling instant shift for a 100 mV VDDCLK step, with the pedestal (aperture)
     - at most 3 ps
     - 1.98 ps
     - 4.46 ps
     - 1.90 ps
   * - Swing servo phase margin (servo)
     - at least 60 degrees
     - 79.5
     - 76.6
     - 81.7
   * - Gate-level loop phase margin (servo)
     - at least 60 degrees
     - 81.8
     - 75.7
     - 86.8
   * - Swing change for the VDDCLK step (servo)
     - at most 0.5 %
     - 0.063 %
     - 0.249 %
     - 0.320 %
   * - CML tail margin at the corner's VDDCLK (servo)
     - at least 0 mV
     - 82.2 mV
     - 36.0 mV
     - 111.8 mV
   * - SFDR, 242 MHz, 0.8 Vpp differential (sampler)
     - at least 40 dB
     - 46.0 dB
     - 45.6 dB
     - 46.2 dB
   * - SFDR, 55 MHz (sampler)
     - at least 40 dB
     - 52.5 dB
     - 56.8 dB
     - 53.6 dB
   * - Least gate slope over the crossing window (crossing)
     - at least 3.8 V/ns
     - 3.37 V/ns
     - 3.53 V/ns
     - 3.25 V/ns
   * - STROBE after the sampling instant (crossing)
     - 250 to 450 ps
     - 303 to 409 ps
     - 340 to 439 ps
     - 283 to 399 ps
   * - Comparator decision at 12.5 mV, comparator 1 at trim code 32 (decision)
     - at most 800 ps
     - 583 ps
     - 787 ps
     - 607 ps
   * - Held value against a flat input before STROBE (hold_leak)
     - within 1 mV
     - -0.33 mV
     - -0.44 mV
     - +0.03 mV
   * - Gate level within 1 mV after power-up (startup)
     - at most 200 ns
     - 66 ns
     - 82 ns
     - 76 ns
   * - Follower headroom at the top of the range (headroom)
     - at least 0 mV
     - 200 mV
     - 54 mV
     - 359 mV
   * - Bus time constant with the bank (headroom)
     - at most 45 ps
     - 42.0 ps
     - 42.0 ps
     - 37.1 ps
   * - Offset after trim, samples 1 and 2 (trim)
     - at most 4 mV
     - 5.25, 5.25 mV
     - 9.25, 7.75 mV
     - 6.75, 6.25 mV

The aperture deck reads each side's held value alone, so its figure includes the change of the
switch's pedestal for the step and bounds the instant's shift from above. At the crossed corners
``crossing_fast_cold`` puts STROBE 447.7 ps after the instant with a least slope of 4.03 V/ns,
``crossing_slow_hot`` 399 ps with 2.52 V/ns, and ``hold_leak_slow_hot`` reads -0.33 mV.

The decision deck times comparator 1 at trim code 32 at the locked corners alone. On the schematic
comparator, with STROBE from the clock buffer and one kit inverter as load, comparator 8 fails
800 ps at ss_cold at trim codes 0, 32 and 63 and comparator 15 at code 63, and at ss, 105 C,
1.08 V every comparator fails it, comparator 1 at code 32 included. The tree keeps no bench for
these cases.

The real-number model, the logic's bench and its flow were built after that run. The second
table gives their figures from the clean CI of commit 443e64d. The model takes its parameters
from schematic block runs of the same corner and sample, and its comparator noise is an estimate
from .noise.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Source
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ENOB, 248 MHz, samples 1 and 2 (model)
     - model
     - at least 3.6 bits
     - 3.794, 3.813
     - 3.728, 3.757
     - 3.722, 3.741
   * - Largest difference of the model's transitions from the transistors' (converter)
     - model and schematic
     - at most 0.15 LSB
     - 0.186 LSB
     - 0.413 LSB
     - 0.182 LSB
   * - Failed checks of the self-checking bench (logic)
     - RTL and model
     - none
     - 0 of 4632
     -
     -
   * - Output bits unknown after a reset from time zero (logic)
     - RTL in Icarus
     - none
     - 0
     -
     -
   * - Routing violations (flow)
     - routed logic
     - none
     - 0
     -
     -
   * - Worst setup slack, slow and fast corners with a 5 % derate (flow)
     - routed logic
     - at least 0 ns
     - -0.839 ns (slow), -0.252 ns (fast)
     -
     -
   * - Worst hold slack, slow and fast corners with a 5 % derate (flow)
     - routed logic
     - at least 0 ns
     - 0.191 ns (slow), 0.068 ns (fast)
     -
     -

The logic and flow rows hold for the RTL and the kit's slow and fast Liberty corners, so they
are given once. The setup slack misses because THERM settles only 0.12 ns before the CLKOUT edge
that captures it (``doc/flow.rst``). The agreement misses most at ss_cold, where the model's
transitions span 677 mV against the transistors' 702 mV (``doc/model.rst``).

Plots
-----

``make plots`` draws both plots with gnuplot from a converter log and a model run's codes. The
plots below come from the ``signoff sim`` run of the converter at tt with seed 1 and from the
model with the parameters of that run's block simulations, whose ENOB is 3.794 bits.

.. image:: plots/transitions.png

The transitions after trim on the schematic, each against the endpoint fit of the transistors'
transitions, with the model's transitions against the same fit.

.. image:: plots/spectrum.png

The model's spectrum of 256 codes of a 248 MHz tone at 0.8 Vpp differential after its own
calibration.

