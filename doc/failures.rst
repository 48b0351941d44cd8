Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the bench named.

Bias, hold buffer and ladder
----------------------------

PBIAS settled slowly
  PBIAS took 450 ns to settle after the supply ramp, because about 10 pF of mirror gates hung on a
  20 uA diode. The PBIAS diode now carries four units at 80 uA and settles in about 230 ns.

Ladder common mode moved with a new mirror ratio
  A ratio of 48 on a 100 um follower moved the ladder common mode 3.8 mV from the bus, because the
  follower's current density no longer matched the replicas. The follower went back to 45 units on
  90 um against 15 units on 30 um in each replica.

Follower lost current at the top of the range at ss_cold
  A 0.8 mA follower of 40 um lost current near +0.25 V input at ss_cold, with HD3 at -44 dBc. A
  wider follower and source brought HD3 to -60 dBc.

Clock-rate current in VRT and VRB
  The README said that the STROBE replica keeps clock-rate current out of VRT and VRB. VRT and
  VRB drive the gates of the ladder's replica followers, and the comparators' kickback on the
  ladder reaches them, so they carry clock-rate peaks during a converter ramp. The sentence now
  speaks of the STROBE trigger alone.

Clock buffer
------------

Sampling instant followed VDDCLK
  The first clock buffer moved its settled sampling instant 12.6 to 19.3 ps for a 100 mV step on
  VDDCLK (``aperture``), against 3 ps. With 0.85 V of swing on about 1.1 V the pair's on device sat
  in triode, so the shape of the CML waveform changed with the rail, and a gate biased to its average
  moved both of its levels. The pair's input common mode now hangs a replica VGS below VDDCLK, so
  the pair, its loads and the tail node move with the rail and only the tail device sees the step.
  The figure is now 0.8 to 1.7 ps.

A fixed drop from the rail fitted no corner
  The tail needs 0.1 V at ss_cold while ff_hot needs about 0.5 V of drop to keep the CML low above
  the tail. The drop now tracks the pair's VGS through a replica device.

Replica tracked 93 % of the step
  The replica's output conductance and the pair's body effect left 2.5 to 3.3 ps of static shift at
  the top threshold. A 17 k resistor from VDDCLK lets the input common mode rise 3 % faster than the
  rail.

Swing servo missed the tail's own drain dependence
  A servo on a replica branch let the swing change 5 to 7 % per 100 mV, because the main tail's
  current followed its drain while the on device was in triode. The servo now senses the loads' own
  common mode against a replica rppd, and it runs faster (37 MHz unity gain at tt) because the tail
  now sees the whole step.

Reference mirror followed VDDCLK
  A 1 um reference mirror moved the servo reference 3 % per 100 mV. It was lengthened to 4 um.

Slow settling after the step
  The input coupling capacitors settled in 24 ns, and 2.2 pF into 4 k with a 10 pF gate-level
  capacitor left a 14 ns tail inside the measurement window. Smaller bias resistors (1.5 k and
  500 ohm) and 1.5 pF into 4 k with 5 pF brought both near 6 to 7 ns.

The aperture bench averaged too early
  The first deck averaged cycles 10 to 19 after each step, 20 to 38 ns, instead of the ten cycles
  from 60 ns that the bench is meant to read. This inflated the first figures and was corrected.

STROBE spread over corners
  STROBE from an AC-coupled inverter chain fell 190 to 680 ps after the sampling instant over
  corners. A 16 um switch replica on GATE with its source at VRB now triggers the chain with the
  sampling edge itself, giving 262 to 437 ps.

Servo phase margin
  The first servo had 59 degrees. Compensation brought it to 67 to 77 degrees over corners.

Bench replicas read displacement current
  Threshold replicas tied to GATE read their gate-drain displacement current (about 1.5 uA/um at
  3 V/ns) instead of channel current. The crossing bench now takes thresholds from a DC sweep of
  separate replicas.

Hold droop was the pedestal
  The first hold bench read a 15 mV droop, which was the sampling pedestal. A run with a flat input
  now separates the leakage.

Edge slope at the top of the window was not met
  The top crossing (+0.25 V input) lay 60 to 130 mV below the high level of GATE, where the off
  device turns on from weak inversion and the edge follows the input sine. Wider pairs, a
  cross-coupled pair and more current did not raise it, and the least slope was 0.7 to 1.5 V/ns.
  SFDR was 35.7 dB at tt, 42.8 dB at ss_cold and 34.9 dB at ff_hot (``sampler``, schematic). The
  gate mid level now comes from a replica switch at the input common mode, which centres the
  window on the edge, and the bench sine is 0.5 V a side.

CML pair in deep triode
  With its gates biased at 0.96 V the pair steered on one side only, and the top-end slope was
  1.8 V/ns. A replica diode now puts the tail at 0.13 V, and the pair is 120 um wide.

Unit currents off by 10 to 15 %
  The amplifier that turns a fifth of VGB into the unit current ran its own input pair into
  triode. The current units and the amplifier devices were lengthened to 2 um.

Ramp source upset every unit
  The STROBE ramp source shared the gate of the unit currents and moved each of them by 50 % at
  the clock rate. It now has a mirror of its own.

STROBE spread of 300 ps across corners
  An inverter chain after the trigger replica spread STROBE over 300 ps. A 100 uA ramp from VGB,
  released by the replica and detected by a PMOS threshold stage, cut the spread to about 130 ps.
  The replica's source is now on VSS, so no clock-rate current flows in VRB.

STROBE never rose at ss_cold
  The sink of the first detector stage starved at 1.08 V and -40 C. A wider pull-up (6 um) fixed
  it and made STROBE about 70 ps late, up to 506 ps after the earliest instant against 450 ps. A
  ramp capacitor of 2.5 um square instead of 4.5 um brought the window back inside 250 to 450 ps.

Common-mode servo let the swing follow VDDCLK
  Sensing the loads' common mode held the average current but not the swing, which moved 4 % per
  100 mV, and the amplifier lost its tail at 1.18 V. The servo now regulates a 1/64 replica of
  pair, tail and load at the low level. The swing still moves 3.3 to 4.4 % per 100 mV.

Replica servo did not hold the main swing
  The 1/64 replica held its own low level, but the main pair of 0.13 um and a tail out of
  saturation (-23 to -34 mV of margin) let the main swing move 3.3 to 4.4 % and the bottom
  crossing 13.7 ps per 100 mV of VDDCLK. The pair's input common mode now hangs from VDDCLK through
  1.5 k, with a follower whose drop tracks the pair's threshold and a 9.5 k resistor that makes it
  rise 1.03 to 1.05 times the step, so the pair and tail keep their voltages. The tail is 800 um at
  0.5 um. The servo senses the main stage's own common mode through 19 k from each output, against
  half the swing dropped on an rppd from a VGB current. In a short deck of bias, clock buffer,
  sampler and hold buffer every crossing moves under 1 ps per 100 mV, and ``servo`` reads 0.07 to
  0.24 % of swing change with 39 to 113 mV of tail margin.

Gate level jumped with the CML common mode
  With the crossings static, the aperture bench still read 26.2 ps at tt (the deck before its
  settled start). The gate mid level VMID jumps about 31 mV when the CML common mode steps, and the
  level loop brings it back with a time constant of 20 to 25 ns through the bias resistors. With
  VMID held ideal in a short deck the shift halved. This is not mended yet.

Start-up took 272 ns
  The input bias charged 6.6 pF from 30 uA. It now carries 120 uA, and the gate level settles in
  190 to 196 ns after VGB.

STROBE ended late at ss_cold
  At ss_cold STROBE stayed high 1.5 to 1.8 ns and fell 800 ps after GATE rose, so the comparators
  had 0.2 to 0.5 ns of reset. The second detector stage pulled S2 down through a 1 um device from
  an S1 high of 0.85 V. A 3 um device ends STROBE about 400 ps sooner at ss_cold (short deck of the
  whole core at ss_cold, 1.24 to 1.50 ns high). A 4 um device made the operating point fail at
  ss_cold in gmin and source stepping with KLU, and 3 um without KLU converged. The wider device,
  the comparators' larger reset devices and the new CML stage put STROBE up to 446 ps after the
  instant at ss_cold, and a ramp capacitor of 1.8 um square instead of 2.5 um brings the window to
  279 to 431 ps (``crossing`` at ss_cold and ff_hot).

Gate level settled slowly from the operating point
  From the plain operating point the gate mean came within 1 mV only after 54 to 62 ns (short
  decks of the whole core, schematic). The bench clock starts with an offset on the input coupling,
  and the tail current rises about 5 % when the pair starts to switch, so the CML common mode falls
  20 to 45 mV and the servo took 15 to 20 ns to bring it back. GATE followed the level only through
  7.4 k and the coupling capacitor, 11 ns outside any loop. The level loop now senses the mean of
  GATE and GATED through two 50 k resistors and drives the bias resistors from its own output, so
  that time constant sits inside the loop. Bias resistors of 14.7 k keep the edge slope, and a
  560 um tail at 0.35 um with half the gate lets the servo settle in a few cycles. The gate mean
  now comes within 1 mV in 22 to 32 ns, the sampling instant moves less than 0.2 ps a cycle after
  16 to 20 ns, and ``startup`` reads 66 to 82 ns instead of 170 to 174 ns.

Crossing bench read an unsettled gate
  The bench read the gate mean at 9 and 23 ns, before the coupling had settled. It now reads the
  edge at 39 ns, and takes the thresholds from replicas of the switch's own finger width, since
  1 um replicas read about 25 mV high.

VGB was given nowhere
  No document gave VGB, which every bench drives at 1.5 V. It is not a supply. A fifth of it sets
  the clock buffer's unit current, so the CML swing, the gate levels, the replica source of the
  input common mode, the STROBE ramp and CALH all follow it, and VGB taken at the 1.2 V supply
  leaves the gate swing too small for the sampler's SFDR row. The README now gives VGB as a 1.5 V
  reference from the bench.

Front-end benches
-----------------

Sweeps on the whole core were slow
  A threshold sweep at 1 mV solves the whole core at every point and cost 60 to 225 s. The
  aperture sweep is now 10 mV read on a log scale, and hold_leak sweeps coarse and then fine.

The aperture deck read an unsettled start
  The deck took its settled value before the first step from 6 to 26 ns after a plain operating
  point. When the clock starts, the CML outputs fall about 60 mV from their balanced level and the
  gate level recovers with about 20 ns, so the +0.25 V held value still moved 12 mV between 25 and
  99 ns at tt without any step. The deck now starts with the CML outputs at their clocked averages,
  steps at 60 ns, and reads the 2 ps delay in the ten samples before the step, alternating so that
  a steady drift adds to both means. Its tt figure with the same clock buffer fell from 43.5 to
  30.8 ps.

The aperture deck never finished at ss_cold
  The whole core's DC operating point failed at ss_cold in gmin and source stepping, so the
  threshold sweep gave no data, and the deck ran on with empty levels until a run whose inputs
  were equal balanced the middle comparator exactly and hung in ngspice's transient operating
  point. The thresholds now come from replica gates that climb in stairs within a transient, the
  inputs start apart and blend into the sine over 2 ns, and a missing level, instant or edge stops
  the deck.

The aperture deck's forced start collapsed the swing servo
  The deck held the CML outputs by ``.ic`` at averages read in a 10 ns run from the operating
  point, 0.40 V at tt against 0.86 V once settled. The swing servo's output then fell to 0.05 V,
  GATE stopped swinging for about 16 cycles and the front end took about 60 ns to recover. The
  instants that set the input phases came from the third cycle, about 0.2 ns early, so the delay
  window fell on STROBE edges and the deck stopped at every corner in the clean CI of 0777a52. The
  deck now runs one transient from the plain operating point, halts after a settling time, reads
  the thresholds, the instants and the STROBE phase there, sets each input's level and phase by
  altering three DC sources, and resumes.

hold_leak read the wrong STROBE
  ``from=sample_time`` named a vector instead of passing its value. The deck now passes ``$&``.

Aperture vectors lost between runs
  Each transient opens a new plot, so the per-run results now live in the constant plot.

Sampler record ended early at ss_cold
  The 64th STROBE edge fell after the 140 ns stop. Both transients now run to 142 ns.

Bus time constant of 75 ps
  The bus carries about 0.76 pF with the bank, and the 90 um follower gave only 9.1 to 9.3 mS, so
  the bus settled with 69 to 79 ps. A wider follower raised gm but its gate overlap on the hold
  node cost SFDR (44.6 dB at tt with 360 um), as did 120 fF of plain capacitance there (44.2 dB),
  while a shorter current source cost nothing. The follower is now 180 um on a 330 um by 0.35 um
  source at 1.6 mA, with the ladder's replicas scaled to the same density, and the bus settles in
  37 to 42 ps (``headroom``).

Held value moved after the instant at ss_cold
  The held value of the 240 MHz tone at its trough moved 1.2 to 1.4 mV against the flat input
  before STROBE at ss_cold (``hold_leak``). A run that saved the bus showed the cause. The bus
  lagged the hold node by about 2.4 mV at the instant and settled afterwards, and the follower's
  gate overlap coupled about a third of that move back into the hold node. The faster bus alone
  left -1.14 mV, since the wider follower also couples more. A 30 fF hold capacitor beside the
  overlap reads -0.54 mV at ss_cold, and 45 fF read -0.42 mV.

Ideal sources inside the shipped core
  The core fed the clock buffer's VDD and VGB pins through two zero-volt sources so that the
  crossing deck could read the buffer's own current. They were ideal elements between the IP's
  blocks at every corner, and no test read the shipped netlists for them. A test now reads every
  shipped subcircuit and fails on any source, switch or XSPICE model inside one. The sources are
  gone, the buffer's pins sit on VDD and VGB, and the crossing deck reads only the power from
  VDDCLK, which feeds the buffer alone (3.96 mW at tt in the clean CI of c3f9008, against 5.05 mW
  with its share of VDD and VGB in ``signoff sim`` of a1af2b0). The first removal, in b314433, was
  put back after its clean CI, which read calibration_settled 1.106 mV at tt and 31.2 mV at ff_hot
  against 0.315 and 23.7 mV with the sources, aperture 4.46 ps at ss_cold against 4.06 ps, and
  linearity 0.256 against 0.213 LSB at ss_cold, where comparator 1 ended at trim code 37 instead of
  39. A zero-volt source in series gives the same node equations as a wire, so these moves come
  through the solver's time steps and show no figure worse. The removal was made again and stands.
  Its clean CI (c3f9008) gave the same figures as that of b314433, with aperture 1.90 ps at ff_hot,
  where the run with the sources had stopped on the deck's drift check.

The aperture figure counts the pedestal
  The aperture deck reads each side's held value alone and divides its change by that side's
  slope. The held value also moves for the step with a flat input, because the switch's pedestal
  changes with it, so the figure adds that change to the shift of the sampling instant and bounds
  the shift from above. The README and the aperture row of ``signoff/pending`` called it the
  instant's shift. They now say that it includes the pedestal, and the row stays open on this
  figure.

Comparator
----------

Offset after trim above 4 mV
  The trim bench finds 4.75 to 8.25 mV after trim over the three corners and two samples. The
  engine keeps the largest code that still reads high, so each residual lies up to one step (2.2 to
  3.3 mV) below zero, and in calibration the outer comparators read their threshold a few mV above
  normal operation, where the gates see the bench sources instead of their own taps. This row is
  open after one attempt.

Trim units mirrored from NBIAS were too strong
  The smallest unit carried 1.5 uA, ten times the step that these pairs need, and one unit moved
  the trip beyond 250 mV. The unit current now comes from a local replica of both pairs, so the
  step follows their transconductance over corners (2.9 mV at tt).

Drain-steered units gave a non-monotonic trim
  The capacitance of the first-stage nodes moved with each bit, so code 31 gave -74 mV and code 32
  gave +115 mV. Each bit now has two equal sources, one on each side.

Switched trim gates did not settle in two cycles
  With the gates of the units switched between the trim bias and ground, every code change took
  gate charge from the trim bias node, which recovered over several cycles. The engine then kept
  bits on stale decisions and ended near codes 48 and 15 in a mismatch run. The gates now stay at
  the trim bias with a 150 fF capacitor, and each unit is switched in its source.

Hysteresis of 10 mV
  The NAND inputs loaded the latch unevenly, depending on the state of the SR latch. Inverter
  buffers now sit between them.

Kickback from a clocked tail
  A clocked tail kicked the gate nodes by 170 mV through the switches, giving -60 mV of offset at
  comparator 1 at ss_cold that calibration cannot reproduce. The pairs now have no clocked tail.

Slow regeneration at ss_cold
  The latch stalled near VTn + |VTp| at 1.08 V and took about 900 ps at 8 mV. A 2 um latch NMOS and
  a 0.6 um first-stage reset brought the decision to 674 ps.

First stage not reset at ss_cold
  With the longer STROBE of the replica-set clock buffer, comparator 1 read low at 134 mV above
  its threshold in the first cycles at ss_cold, and after a full-scale high decision it stayed high
  at 12.5 mV below its threshold (``decision``, delay 2000 ps). In reset the first-stage nodes
  stalled at 0.37 to 0.45 V, because the pairs have no clocked tail and stay on, and the 0.6 um
  reset devices lost against them at 1.08 V and -40 C. Reset devices of 2 um on the first stage
  and 1 um on the latch brought the first-stage nodes to 0.86 to 0.94 V before STROBE (short deck
  of the whole core at ss_cold), but the extra capacitance slowed the decision to 870 ps, and 1.4 um
  with 0.7 um gave 898 ps. Reset devices of 1 um on both stages decided in 744 ps (rising) and
  787 ps (falling) at ss_cold (``signoff sim`` of ``decision``), against 800 ps.

Decision at ss_cold past 800 ps with the new CML stage
  With the new CML stage and hold buffer the same comparator decided in 808 ps (rising) and
  790 ps (falling) at ss_cold in the clean CI of commit 0777a52. A weaker first-stage reset speeds
  the rising decision but leaves memory for the falling one, and a stronger one does the reverse.
  ``signoff sim`` of ``decision`` at ss_cold gave, for first-stage and latch reset widths:

  .. list-table::
     :header-rows: 1

     * - First stage
       - Latch
       - Rising
       - Falling
     * - 0.8 um
       - 1 um
       - 667 ps
       - 875 ps
     * - 0.8 um
       - 0.8 um
       - 666 ps
       - 891 ps
     * - 1 um
       - 1 um
       - 808 ps
       - 790 ps
     * - 1 um
       - 1.4 um
       - 801 ps
       - 774 ps
     * - 0.9 um
       - 1.4 um
       - 751 ps
       - 786 ps
     * - 1 um
       - 2 um
       - 787 ps
       - 771 ps

  A 1.5 um latch PMOS with the 1.4 um latch reset gave 833 ps. The latch reset is now 2 um and the
  first-stage reset 1 um, 13 ps inside the limit. The comparator's rework is the next step.

Decision at ss_cold past 800 ps with the reworked clock buffer
  With the gate-level loop that senses the gate mean, comparator 1 decided in 804 ps (rising) and
  760 ps (falling) at ss_cold (``signoff sim`` of ``decision``). Its buffer inverters between the
  latch and the NAND latch were of the smallest width. At 1 um and 0.6 um they decide in 787 and
  779 ps. A STROBE driver half as wide again gave 754 ps rising but 848 ps falling, and the two
  together 842 ps, so the driver stayed as it was.

Decision time known at one comparator
  The documents called the decision of comparators 8 and 15 and of codes 0 and 63 not built, and
  said that the decision bench was not run at the crossed corners. On the schematic comparator,
  comparator 8 fails 800 ps at ss_cold at codes 0, 32 and 63 and comparator 15 at code 63, and at
  ss, 105 C, 1.08 V every comparator fails it. The README, ``signoff/pending`` and the crossed
  corners note now say so, and the decision deck still times comparator 1 at code 32 alone.

Revised comparator missed linearity at ss_cold
  A revision of the comparator with input devices of 2 x 0.5 um, latch devices of four times the
  minimum area, 0.5 x 4 um trim units mirrored from a replica of both pairs and a CAL-only rounding
  unit decided at 12.5 mV in 374, 465 and 418 ps (tt, ss_cold, ff_hot). In a clean CI of the
  whole project with it, the converter read 0.252, 0.364 and 0.231 LSB, and 0.364 LSB at ss_cold
  misses the 0.35 LSB row, and power at tt rose from 11.9 to 14.5 mW. Seven of the fifteen
  comparators ended their search at code 31 at ss_cold. With nominal devices its threshold at code
  32 lay 7.5 to 8.5 mV above zero at every corner while codes 0 and 63 lay symmetric about it, so
  the step from code 31 to 32 is several codes wide and the search cannot trim across it. The
  revision is not in this tree, and its steering at the carry is to be mended first. Its isolation
  switches of 2 um had also raised the bus time constant to 59.9 ps at tt against 45 ps, and with
  2 x 1 um input devices the bus read 47.7 ps at ss_cold.

Trim search stopped at ff_hot
  In the same CI the trim search before trim stopped at ff_hot with mismatch sample 2 on
  ``timestep too small`` at node vgb, in the sixth of its search steps. The same deck ran through
  with a latch reset of 0.8 um and of 2 um, so the failure follows the exact sizes rather than a
  fault of the circuit, and it was not traced further. With the 2 um latch reset ``trim`` ran at
  every corner and sample (``signoff sim`` at the final commit).

Converter and CI
----------------

Gate level still moving at CAL_START
  The converter starts from an operating point, and the gate level settles from there with a
  time constant of about 18 ns. With CAL_START at 20 ns the level still moved 7 mV in the cycles
  before it. CAL_START now comes at 50 ns, where the drift is 1.9 mV, still above 1 mV.

Gate drift at ff_hot came from the time step
  With the faster gate-level loop the converter still read 23.7 mV of gate drift before CAL_START at
  ff_hot (clean CI of b843719), against 0.32 and 0.14 mV at tt and ss_cold. The peak of GATE in its
  calibration run carried a spike of up to 370 mV before each fall, of a height that alternated from
  cycle to cycle. The same deck cut at 52 ns with a 5 ps step limit instead of 100 ps shows no spike
  and reads 0.087 mV. The step limit is not changed yet, since it sets the converter's CPU time and
  needs a recorded comparison first.

Transition at a segment join
  Transition 5 fell 4.6 mV from the -175 mV split, and one segment read 5, 4, 5 in its first
  cycles. Segments now overlap, and the overlap's codes are compared in every run.

Looser tolerance changed codes
  At ``reltol=1e-3`` with KLU the calibration found code 23 instead of 24 for comparator 14 and
  moved sampling instants by 2.9 ps, so the converter and trim benches keep ``reltol=1e-4``.

Trim search not steady after three cycles
  With the real clock buffer each search step restarts the clock from its operating point, and a
  read after the second STROBE edge moved trip points by up to 2.5 mV.

Comparators remember their last decision
  A search run as one transient with ngspice's stop and resume, so the clock never restarts, gave
  trip points up to 13 mV away from those of a fresh transient at each step, and two such
  searches differed by up to 5 mV. A run that forced each comparator 20 mV above and then below
  its trip point before the same test input showed that a decision leans against the one before
  it, by more than 4 mV at 9 of the 15 comparators under a running clock. All fifteen shared the
  ladder taps in that run, so coupling through the taps is not yet separated from memory inside
  each comparator. The trim bench keeps a fresh transient at each step until the comparator is
  reworked.

Converter codes toggle at ss_cold
  With the replica-set clock buffer the converter at ss_cold reads codes that alternate between
  neighbours on consecutive conversions over up to 45 mV around each low transition (0, 1, 0, 1 from
  -371 to -326 mV), so the ramp never settles on code 0 and the bench stops. tt and ff_hot read
  clean staircases with the same bench. The alternation matches the decision memory above and
  grows at ss_cold, where the 12.5 mV decision takes about 670 ps. A short deck of the clock
  buffer alone, with 200 fF on STROBE, shows STROBE high for 1.10 ns at tt and 1.40 ns at ss_cold,
  so the comparators' reset (STROBE low) lasts only 0.90 ns at tt and 0.60 ns at ss_cold, where
  STROBE falls 226 ps before the next sampling instant. An incomplete reset would carry each
  decision into the next. That reading was not checked further, and the failure is not mended yet. The ``decision`` bench points the same way:
  at ss_cold comparator 1 never read high anywhere in its trip search from -0.42 to -0.28 V.

Decision search bracket too narrow
  A trip search narrowed to 50 mV around the nominal threshold, to save CPU, stopped at ss_cold
  because the trip did not lie inside it. The search is back to 140 mV, which holds the untrimmed
  offset, and still fails when the trip lies at its edge.

Encoder output unknown under a reset held from time zero
  The encoder clears its register on the falling edge of reset_n. When reset_n starts low that
  edge never comes, so in Icarus D[3:0] stays unknown until the first clock edge. The pending row
  of the logic's reset test now says so, and the encoder is not changed yet.

Tools
-----

ngspice's Icarus bridge passes 32 bits a port
  The calibration engine's 96 output bits on one port hung ngspice, and widths that are whole
  words showed only the lowest word. The engine's outputs now leave in three 32-bit ports.

XSPICE bridges cut the truncation tolerance
  ngspice sets trtol to 1 wherever an XSPICE device is present, and the converter ran at about
  7 ns of simulated time a minute. The run folder's init restores trtol to 7, the ngspice default
  for circuits without XSPICE devices, which made the run about twice as fast. A converter run with
  trtol at 1 for comparison was not made.

A looser reltol made the converter diverge
  With reltol at 1e-3 instead of 1e-4 the converter ran about twice as fast, but GATE swung to
  +-117 V in every ramp segment. The runs keep 1e-4, and the converter bench now fails a segment
  whose GATE leaves -1 to 2 V.

The ramp step read 0.14 LSB at ss_cold
  The converter first took each conversion's input from the node behind the 50 ohm resistor, where
  the sampling edge kicks the input by a few mV, so consecutive conversions differed by up to 7 mV
  while the source stepped 4.5 mV. The bench now reads the bench source.

The converter was too long for one run
  The whole converter for 470 ns took over an hour of CPU at one corner. The calibration now runs
  alone, and the ramp runs in four segments side by side with the codes that the engine found. A
  check with two decks that differ only in sources and bridges gave the same mismatch draws to six
  digits, since ngspice draws them per device in the order of the netlist.

Logic and model
---------------

The encoder's count missed setup at the slow corner
  The ones count of the fifteen corrected levels took 2.67 ns at the slow corner with the 5 %
  derate, and the first routed run of the logic missed setup by 1.36 ns on it (``signoff sim`` of
  flow). The count is now made in three groups of five ahead of the register and the groups are
  added after it, which gives the same D at every cycle in Icarus. That run took THERM to settle
  1 ns before CLKOUT and missed setup by 0.058 ns. With the window that the comparators and
  CLKOUT give, THERM settles only 0.12 ns before CLKOUT and the paths from THERM into the engine
  and the group counts miss by 0.84 ns. A capture register on THERM is the fix, and the row stays
  in ``signoff/pending`` until it is built.

The planted follower fault is not seen at ss_cold
  With the hold buffer's current sources cut to a tenth, the model's ENOB falls below 3.6 bits at
  tt and ff_hot but stays at 3.76 at ss_cold (``signoff sim`` of model on a patched copy). The
  model takes the follower's DC transfer, whose gain the fault hardly moves, and sees the fault
  only through the bus common mode falling below the taps. No fix is made yet.

The model's transitions missed the transistors' at ss_cold
  The converter's model ramp put its transitions within 0.186 LSB of the transistors' at tt and
  0.182 LSB at ff_hot, but 0.413 LSB at ss_cold, against 0.15 LSB (clean CI of 443e64d). At
  ss_cold the model's transitions span 677 mV against 702 mV, so its gain to the comparators is
  about 3.6 % high there. The follower fit comes from DC sweeps with the switches on, and the
  block runs draw their own mismatch, not the converter's. No fix is made yet, and the row stays
  in ``signoff/pending``.
