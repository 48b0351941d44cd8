Real-number model
=================

The model (``model/flash_model.sv``) stands for the analog core from the sampler inputs to the
thermometer code, so that a tone of hundreds of conversions and the calibration engine run in
Icarus in seconds. It is real-number SystemVerilog and takes every parameter from a plain text
file that the model bench writes from block simulations at the same corner and mismatch sample.
The model is not a transistor result, and every figure below that it gives says so.

Equations
---------

Each falling edge of the model's clock is the nominal sampling instant of one conversion. For
each side s (p and n), with u = v - common_mode_v:

- The side is sampled at t_s = t_edge + instant_ps + instant_slope_ps_per_v u +
  instant_curve_ps_per_v2 u², solved by iteration on a short history of the input, so the two
  sides of a large input are sampled at different times.
- The hold buffer gives bus_s = follower_shift_v + follower_gain u + follower_cubic_per_v2 u³.
- Comparator k sees x_k = (bus_p - reference_k) - (bus_n - reference_(16-k)) - common_mode_k
  (mean(bus_p, bus_n) - follower_shift_v) and reads high when x_k > offset_k + (code_k - 31.5)
  step_k + noise.
- With CAL high, x_k = 0 and the threshold is offset_k + calibration_shift_k + (code_k - 32)
  step_k + noise.

The noise is a normal draw of rms noise_v for each decision, seeded by the SEED parameter. It is
an estimate from .noise, because ngspice's devices are silent in transient. THERM changes 250 ps
after STROBE (instant_ps + strobe_ps after the edge), and CLKOUT rises 1.5 ns after the edge for
0.25 ns. A missing, repeated or unknown name, or a value that is not a plain number, stops the
model with ``$fatal``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Block run
   * - common_mode_v
     - V
     - the input common mode of the bench, 0.05
   * - instant_ps, instant_slope_ps_per_v, instant_curve_ps_per_v2
     - ps, ps/V, ps/V²
     - least-squares quadratic through the sampling instants at five DC input levels
   * - follower_shift_v, follower_gain, follower_cubic_per_v2
     - V, V/V, 1/V²
     - least-squares fit of both sides' DC transfer, u from -0.2 to +0.2 V
   * - strobe_ps
     - ps
     - STROBE's rise after the instant at the common mode
   * - noise_v
     - V
     - .noise estimate, the largest of comparators 1, 8 and 15
   * - reference_1 to reference_15
     - V
     - the taps at the operating point with zero input
   * - offset_1 to offset_15
     - V
     - input search at code 32, less half a step
   * - step_1 to step_15
     - V
     - input searches at codes 32 and 40, an eighth of the difference
   * - calibration_shift_1 to calibration_shift_15
     - V
     - the engine's search on the code with CAL high
   * - common_mode_1 to common_mode_15
     - V/V
     - input search at code 32 with both inputs 25 mV higher

``tests/cases/nominal.parameters`` is the hand-written ideal set that the model's tests and the
logic bench start from: zero offsets and shifts, steps of 1.3 mV, gain 0.9, noise 0.5 mV and
references that put comparator k's transition at (k - 8) × 50 mV of differential input.

Block runs
----------

``scripts/model_parameters.tcl`` writes and runs the decks in a run folder that the caller gives,
with the corner's models from the kit's mismatch libraries and the run's seed. The model bench
calls it, and the converter bench can call it with its own folder, corner and seed. Every run
feeds the blocks as the product does, with supplies and references through 10 Ω and clock and
input through 50 Ω.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - instant
     - the core with the bank as load, 500 MHz sine clock, DC input, five switch replicas, 16 ns
     - sampling instants and STROBE at the edge near 15 ns
   * - transfer
     - the core at its operating point, DC sweeps of each input
     - follower fit and references
   * - middle, stepped, common
     - bias, ladder and bank with a search source on each comparator (the trim bench's netlist)
     - trip points at code 32, at code 40 and with the common mode shifted
   * - calibration
     - as above with CAL high
     - the code at which each comparator's calibration decision changes
   * - noise
     - as above at the reset operating point
     - input-referred noise, 1 MHz to 5 GHz

The searches share their netlist and procedures with the trim bench (``scripts/search.tcl``),
and, as there, an ideal 50 ps STROBE stands in for the clock buffer. The trip point at code 32
ends within 0.25 mV, and the step and common-mode searches start from it. The searches hold each
comparator's inputs at the mean of its own taps, while in normal operation they sit at the bus
common mode, so offset_k also carries common_mode_k (follower_shift_v - mean of the taps).

The calibration search takes the engine's successive approximation on the code with CAL high,
one two-cycle transient a bit. The decision changes between the code that it ends at and the
next, and calibration_shift_k puts the threshold's zero midway between them.

The instant run stops at 16 ns to save CPU, while the gate level settles 22 to 32 ns after the
operating point. At tt with seed 1, runs of the same deck to the edges near 19 ns and 29 ns
(outside CI) gave instants within 1 ps of those of the edge near 15 ns and slopes within 2.1
ps/V, because the level moves every crossing alike. strobe_ps is 10 ps and 23 ps shorter at the
15 ns edge than at those two. It sets only when THERM changes, so no figure of the model moves
with it.

The noise is taken at the reset operating point, where the input pairs carry their current into
the first-stage nodes. The reset devices also conduct there, but not while the pairs integrate,
and their noise is referred to the input through the small gain of the reset phase, so the
estimate reads high. The 5 GHz bandwidth takes the integration as 100 ps.

Bench
-----

``benches/model.tcl`` runs the block simulations, writes ``model.parameters`` in the run folder,
and runs ``model/converter_bench.sv`` in Icarus with the model and ``rtl/converter_logic.sv``. The
bench resets the logic, calibrates with CAL_START, and keeps 256 codes of D[3:0] of a tone in bin
127 of 256 at 500 MS/s (248.0 MHz), 0.8 Vpp differential at a common mode of 0.05 V. The
measurement beside the SFDR in ``scripts/spectrum.tcl`` shares its DFT and prints ``enob``,
``sndr_db`` and ``sfdr_db``, where SNDR counts every bin but DC and the tone.

Results
-------

Each figure comes from the model with its parameters from schematic block runs of the same corner
and sample (``signoff sim signoff/crossclockflash.toml model --corner CORNER``). CPU is the
bench's ``cpu_s``, the kernel's count for its ngspice and Icarus processes, with both samples of
a corner running side by side.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ENOB, samples 1 and 2
     - at least 3.6 bits
     - 3.794, 3.813
     - 3.728, 3.757
     - 3.722, 3.741
   * - SNDR, samples 1 and 2
     -
     - 24.60, 24.71 dB
     - 24.20, 24.38 dB
     - 24.16, 24.28 dB
   * - SFDR, samples 1 and 2
     -
     - 33.2, 34.4 dB
     - 31.5, 31.6 dB
     - 36.1, 37.2 dB
   * - noise_v, .noise estimate
     -
     - 5.43, 5.51 mV
     - 4.01, 4.02 mV
     - 7.99, 8.23 mV
   * - CPU, samples 1 and 2
     - at most 10 minutes
     - 8.3, 8.8 min
     - 8.1, 7.9 min
     - 9.0, 9.1 min

The stretch row of 3.8 bits is met at tt sample 2 alone. The longest single ngspice run is the
instant deck, about 3 CPU minutes.

With the planted fault that cuts the hold buffer's current sources to a tenth
(``tests/faults/hold_mirror_tenth.patch``), the model bench at tt read an ENOB of 3.494 and 3.392
(samples 1 and 2) and at ff_hot 3.421 and 3.512, so the enob row fails there. At ss_cold it read
3.755 and 3.775, which meets the row, so the fault is not caught at that corner.

Known gaps
----------

- The model takes the hold buffer's DC transfer, so a bus that has not settled at STROBE does not
  show in it. Under the planted fault the follower's gain hardly moves (0.949 against 0.931 at
  tt), and the model sees the fault only because the bus common mode falls below the taps (by
  0.14 V at tt, 0.17 V at ff_hot and 0.105 V at ss_cold), which the offsets carry through the
  common-mode sensitivity. That term spreads the outer transitions outward, so at ss_cold it acts
  mostly as a gain error that the tone barely feels.
- The common-mode sensitivity reaches about 0.85 V/V at comparators 1 and 15, because the two
  pairs of an outer comparator sit at taps 0.33 V apart. The model takes it as linear from a
  25 mV shift.
- The searches use the trim bench's ideal STROBE.

Agreement with the transistors
------------------------------

The converter bench starts the same block runs with the seed of its own header beside its
transistor runs (``scripts/model_parameters.tcl`` as a command) and runs the model's converter
bench with ``+ramp`` after the model's own calibration. The ramp moves 0.5 mV a conversion from
-0.45 to +0.45 V differential, and the model's noise is set to zero there because ngspice's
devices are silent in transient. The bench prints each model transition and ``agreement_lsb``,
the largest difference from the transistors' transitions in LSB of 50 mV.

The block runs place the bank in a netlist of their own, so their mismatch draw is not the
converter's, and each side keeps its own calibration residual. In the clean CI of commit 443e64d
the agreement was 0.186 LSB at tt, 0.413 LSB at ss_cold and 0.182 LSB at ff_hot, against the
specification's 0.15 LSB. At tt the model's transitions agree with the transistors' within 5.8 mV
except at transition 10 (104.0 mV on transistors, 94.8 mV in the model). At ss_cold the model's
transitions span 677 mV and the transistors' 702 mV, so the model's gain from the input to the
comparators is about 3.6 % too high there. The follower fit comes from DC sweeps with the
switches on, and a transfer read from the held bus in transient runs is not built.
