# crossclockflash

crossclockflash is a 4-bit, 500 MS/s flash ADC macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C) for the receiver of an automotive serial camera link. A 500 MHz sine from the
chip's LC oscillator reaches the track-and-hold through one resistor-loaded CML stage, so the supply
noise of the link's logic does not become aperture jitter the way it would in an inverter chain.
The main figure is endpoint-fit code transitions within 0.35 LSB after trim.

```
 INP,INN ──50 Ω──► sampler ──► hold_buffer ──► bus OUTP/OUTN ────────┐
                      ▲   (NMOS + dummies)   (PMOS followers)         │
 CKP,CKN ─sine─► clock_buffer ── GATE, GATED (AC-coupled)             ▼
   (CML, swing servo, gate level from a switch replica)
                    ── STROBE, CLKOUT ──────────────────────► comparator_bank ×15 ──► THERM[15:1]
 VRT,VRB ──► ladder (replica followers, 16 rppd) ── REF1..REF15 ──┘      ▲ TRIM[89:0], CALH
 VGB ──► bias ── NBIAS, PBIAS, CALH, CALHB                               │
                                   calibration engine, encoder (RTL) ────┘──► D[3:0], DONE
```

VGB is a 1.5 V reference from the bench, and the clock swing, the gate levels and every bias
current follow it. The gate mid level is set by a replica of the switch whose source sits at the
input common mode (0.05 V, made from VGB), so the crossing window lies in the middle of the gate
edge at every corner. The level loop senses the mean of GATE and GATED and drives their bias
resistors, so the gates settle within 22 to 32 ns of the operating point. STROBE comes from a
replica of the switch on GATE that releases a ramp from VGB, so the STROBE trigger draws no
current from VRT or VRB.

The calibration engine starts on a rising edge of CAL_START, never drives an unknown output and
flags in a FAULT word each comparator that ends at either end of its trim range or gave an unknown
decision (`doc/calibration.rst`).

## Results

Every figure below comes from the schematic netlists of the cells, with estimated wire loads, in
the whole `.ci/run` on a clean clone of commit c3f9008 with an empty HOME (`signoff run` of
`signoff/crossclockflash.toml`), which took 61.3 minutes on 8 cores. The clean CI of commit
455b3de, which changes documents alone after it, gave the same values. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C). The converter and trim runs use the
kit's mismatch libraries with fixed seeds. Nothing is extracted from a layout yet. The
real-number model and its bench were built after that run, and their figures, from the model
with parameters from schematic block runs, are in `doc/model.rst`.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Distinct codes (converter) | at least 16 | 16 | 16 | 16 |
| Largest transition error, endpoint fit (converter) | at most 0.35 LSB | 0.154 LSB | 0.256 LSB | 0.126 LSB |
| Ramp step (converter) | at most 0.1 LSB | 0.090 LSB | 0.090 LSB | 0.089 LSB |
| Power, 500 MS/s (converter) | at most 15 mW at tt | 11.93 mW | 8.88 mW | 15.25 mW |
| Overlap conversions that differ between segments (converter) | none | 0 | 0 | 0 |
| Gate level drift before CAL_START (converter) | at most 1 mV | 1.11 mV | 0.14 mV | 31.2 mV |
| Sampling instant shift for a 100 mV VDDCLK step, with the pedestal (aperture) | at most 3 ps | 1.98 ps | 4.46 ps | 1.90 ps |
| Swing servo phase margin (servo) | at least 60 degrees | 79.5 | 76.6 | 81.7 |
| Gate-level loop phase margin (servo) | at least 60 degrees | 81.8 | 75.7 | 86.8 |
| Swing change for the VDDCLK step (servo) | at most 0.5 % | 0.063 % | 0.249 % | 0.320 % |
| CML tail margin at the corner's VDDCLK (servo) | at least 0 mV | 82.2 mV | 36.0 mV | 111.8 mV |
| SFDR, 242 MHz, 0.8 Vpp differential (sampler) | at least 40 dB | 46.0 dB | 45.6 dB | 46.2 dB |
| SFDR, 55 MHz (sampler) | at least 40 dB | 52.5 dB | 56.8 dB | 53.6 dB |
| Least gate slope over the crossing window (crossing) | at least 3.8 V/ns | 3.37 V/ns | 3.53 V/ns | 3.25 V/ns |
| STROBE after the sampling instant (crossing) | 250 to 450 ps | 303 to 409 ps | 340 to 439 ps | 283 to 399 ps |
| Comparator decision at 12.5 mV, comparator 1 at trim code 32 (decision) | at most 800 ps | 583 ps | 787 ps | 607 ps |
| Held value against a flat input before STROBE (hold_leak) | within 1 mV | -0.33 mV | -0.44 mV | +0.03 mV |
| Gate level within 1 mV after power-up (startup) | at most 200 ns | 66 ns | 82 ns | 76 ns |
| Follower headroom at the top of the range (headroom) | at least 0 mV | 200 mV | 54 mV | 359 mV |
| Bus time constant with the bank (headroom) | at most 45 ps | 42.0 ps | 42.0 ps | 37.1 ps |
| Offset after trim, samples 1 and 2 (trim) | at most 4 mV | 5.25, 5.25 mV | 9.25, 7.75 mV | 6.75, 6.25 mV |

The aperture deck reads each side's held value alone, so its figure includes the change of the
switch's pedestal for the step and bounds the instant's shift from above. At the crossed corners
`crossing_fast_cold` puts STROBE 447.7 ps after the instant with a least slope of 4.03 V/ns,
`crossing_slow_hot` 399 ps with 2.52 V/ns, and `hold_leak_slow_hot` reads -0.33 mV.

The decision deck times comparator 1 at trim code 32 at the locked corners alone. On the schematic
comparator, with STROBE from the clock buffer and one kit inverter as load, comparator 8 fails
800 ps at ss_cold at trim codes 0, 32 and 63 and comparator 15 at code 63, and at ss, 105 C,
1.08 V every comparator fails it, comparator 1 at code 32 included. The tree keeps no bench for
these cases.

Rows that are not met stand in `signoff/pending` with their reasons and best figures. Cases at the
crossed corners (slow and hot, fast and cold) are in `doc/crossed_corners.rst`, the tolerance
comparisons in `doc/tolerance.rst`, the logic's bench on the model in `doc/logic.rst`, the logic's
run through the stock OpenROAD flow in `doc/flow.rst`, and the CPU time of every bench and corner
in `doc/cpu.rst`.

## Sign-off

The project needs the `signoff` command of its machine, which judges every row of the
specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI
prints with the reason for each row.

Two commands do the whole set-up from a clone, on a machine with ngspice, xschem, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make converter` | Netlists the cells, builds the logic and runs the whole converter at the typical corner, printing its table |
| `make test` | Netlists the cells and runs the tests of the project's own measurement code, the calibration engine's Icarus cases and the check that no shipped subcircuit holds an ideal source or switch. A test that fails while listed in `signoff/pending` is printed there and does not fail the run |

CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. The clean-clone run of commit 455b3de took 62.5 minutes
on 8 cores, longer than the 40 minutes it is allowed, and the CPU of each bench and corner in that
run is in `doc/cpu.rst`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `spice/` | The comparator bank and the analog top, hand-written SPICE |
| `rtl/` | Calibration engine, encoder and the ngspice co-simulation wrapper |
| `benches/` | ngspice decks, Tcl command benches and the shared feed of the core |
| `scripts/` | Tcl measurement code used by the benches, and the crossed-corner runner |
| `tests/` | tcltest tests of the measurement code, the engine's Icarus bench and cases, and patches that plant faults |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design review, design failures, crossed corners, tolerance comparisons and CPU time |
