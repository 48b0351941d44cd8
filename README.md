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
            (CML, swing servo) ── STROBE, CLKOUT ───────────► comparator_bank ×15 ──► THERM[15:1]
 VRT,VRB ──► ladder (replica followers, 16 rppd) ── REF1..REF15 ──┘      ▲ TRIM[89:0], CALH
 VGB ──► bias ── NBIAS, PBIAS, CALH, CALHB                               │
                                   calibration engine, encoder (RTL) ────┘──► D[3:0], DONE
```

## Results

RESULTS_TABLE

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
| `make test` | Runs the tests of the project's own measurement code |

CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `spice/` | The comparator bank and the analog top, hand-written SPICE |
| `rtl/` | Calibration engine, encoder and the ngspice co-simulation wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Tcl measurement code used by the benches |
| `tests/` | tcltest tests of the measurement code |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design review and design failures |
