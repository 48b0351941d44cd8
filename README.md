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

The datasheet (`doc/datasheet.rst`) gives every row of the specification at every corner with
its limit, its figure and the run and netlist that gave it. The main figure, the largest
transition error after trim from an endpoint fit, is 0.154 LSB at tt, 0.256 LSB at ss_cold and
0.126 LSB at ff_hot against 0.35 LSB, from the schematic in the clean CIs of commits c3f9008 and
443e64d.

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
OpenROAD with Yosys and the stock OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make converter` | Netlists the cells, builds the logic and runs the whole converter at the typical corner, printing its table |
| `make test` | Netlists the cells and runs the tests of the project's own measurement code, the calibration engine's Icarus cases, the model's tests and the check that no shipped subcircuit holds an ideal source or switch. A test that fails while listed in `signoff/pending` is printed there and does not fail the run |

CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. The clean-clone run of commit 443e64d took 42.5 minutes
on 8 cores, longer than the 40 minutes it is allowed, and the CPU of each bench and corner in that
run is in `doc/cpu.rst`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `spice/` | The comparator bank and the analog top, hand-written SPICE |
| `rtl/` | Calibration engine, encoder, their top and the ngspice co-simulation wrapper |
| `model/` | The real-number model of the analog core and its converter bench |
| `benches/` | ngspice decks, Tcl command benches and the shared feed of the core |
| `scripts/` | Tcl measurement code used by the benches, and the crossed-corner runner |
| `tests/` | tcltest tests of the measurement code, the engine's Icarus bench and cases, and patches that plant faults |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Datasheet and its plots, design review, design failures, model, logic, flow, crossed corners, tolerance comparisons and CPU time |
