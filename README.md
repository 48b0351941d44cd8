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

Every figure below comes from the schematic netlists of the cells, with estimated wire loads, in
`signoff sim` runs of each bench and corner with `signoff/crossclockflash.toml` at the commit that
adds this table. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C). The
converter and trim runs use the kit's mismatch libraries with fixed seeds. Nothing is extracted from
a layout yet, and the real-number model is not built.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Distinct codes (converter) | at least 16 | 16 | 16 | 16 |
| Largest transition error, endpoint fit (converter, see below) | at most 0.35 LSB | 0.122 LSB | 0.180 LSB | 0.092 LSB |
| Ramp step (converter, see below) | at most 0.1 LSB | 0.098 LSB | 0.143 LSB | 0.092 LSB |
| Power, 500 MS/s (converter) | at most 15 mW at tt | 9.47 mW | 7.87 mW | 9.35 mW |
| Sampling instant shift for a 100 mV VDDCLK step (aperture) | at most 3 ps | 1.50 ps | 0.83 ps | 1.73 ps |
| Inverter-chain clock under the same step (aperture) | printed | 71.5 ps | 124.4 ps | 29.5 ps |
| Swing servo phase margin (servo) | at least 60 degrees | 71.9 | 66.9 | 77.4 |
| SFDR, 242 MHz, 0.8 Vpp differential (sampler) | at least 40 dB | 35.7 dB | 42.8 dB | 34.9 dB |
| Comparator decision at 12.5 mV (decision) | at most 800 ps | 511 ps | 672 ps | 515 ps |
| Offset after trim, worst of 15 comparators and two samples (trim) | at most 4 mV | 7.25 mV | 6.25 mV | 8.25 mV |
| Codes left to either end of the trim range (trim) | at least 1 | 20 | 10 | 21 |
| Offset before trim, reported (trim) | none | 44.8 mV | 50.8 mV | 46.3 mV |
| Trim step (trim) | none | 2.9 mV | 2.2 mV | 3.3 mV |

The converter figures above were read against the input node behind the 50 ohm source resistor,
where the sampling edge kicks the input by a few mV, so consecutive conversions there differ by up to
7 mV at ss_cold although the source steps 4.5 mV (0.09 LSB). The converter bench now reads the bench
source itself, and its transition and step figures from that reading were not in these runs.

Rows that are not met stand in `signoff/pending` with their reasons.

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
