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

The gate mid level is set by a replica of the switch whose source sits at the input common mode
(0.05 V, made from VGB), so the crossing window lies in the middle of the gate edge at every corner.
STROBE comes from a replica of the switch on GATE that releases a ramp from VGB, so no clock-rate
current flows in VRT or VRB.

## Results

Every figure below comes from the schematic netlists of the cells, with estimated wire loads, in
the whole `.ci/run` on a clean clone of commit 475e7ca with an empty HOME (`signoff run` of
`signoff/crossclockflash.toml`). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and
ff_hot (1.32 V, 105 C). The converter and trim runs use the kit's mismatch libraries with fixed
seeds. Nothing is extracted from a layout yet, and the real-number model is not built.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Distinct codes (converter) | at least 16 | 16 | no figure, see below | 16 |
| Largest transition error, endpoint fit (converter) | at most 0.35 LSB | 0.126 LSB | no figure | 0.075 LSB |
| Ramp step (converter) | at most 0.1 LSB | 0.088 LSB | no figure | 0.087 LSB |
| Power, 500 MS/s (converter) | at most 15 mW at tt | 9.70 mW | no figure | 11.36 mW |
| Overlap conversions that differ between segments (converter) | none | 1 | no figure | 0 |
| Sampling instant shift for a 100 mV VDDCLK step (aperture) | at most 3 ps | 43.5 ps | not finished | 17.1 ps |
| Inverter-chain clock under the same step (aperture) | printed | 42.4 ps | not finished | 22.8 ps |
| Swing servo phase margin (servo) | at least 60 degrees | 68.2 | 67.1 | 70.1 |
| Gate-level loop phase margin (servo) | at least 60 degrees | 120.4 | 103.1 | 113.9 |
| Swing change for the VDDCLK step (servo) | at most 0.5 % | 3.76 % | 4.38 % | 3.30 % |
| SFDR, 242 MHz, 0.8 Vpp differential (sampler) | at least 40 dB | 47.2 dB | 50.3 dB | 45.9 dB |
| SFDR, 55 MHz (sampler) | at least 40 dB | 51.9 dB | 54.6 dB | 52.7 dB |
| Comparator decision at 12.5 mV, comparator 1 (decision) | at most 800 ps | 503 ps | no figure, see below | 525 ps |
| Follower headroom at the top of the range (headroom) | at least 0 mV | 174 mV | 23.7 mV | 341 mV |
| Bus time constant with the bank (headroom) | at most 45 ps | 76 ps | 79 ps | 69 ps |

At ss_cold the converter's codes alternate between neighbours on consecutive conversions around
the low transitions, so its bench stops without figures there (`doc/failures.rst`). The converter
with the earlier clock buffer read 16 codes and 0.158 LSB at ss_cold at the last landing. The
aperture figures follow the CML's swing and edge, which still move with VDDCLK, and they are
listed as unmet. The earlier figure of 0.8 to 1.7 ps came from the first clock buffer and a bench
that divided by the input slope at the nominal instant. At ss_cold comparator 1 never read high
anywhere in its trip search from -0.42 to -0.28 V, both in that run and in a `signoff sim` of
`decision` at ss_cold at the final commit with the search's original 140 mV bracket.

Rows that are not met stand in `signoff/pending` with their reasons and best figures. Cases at the
crossed corners (slow and hot, fast and cold) are in `doc/crossed_corners.rst`, the tolerance
comparisons in `doc/tolerance.rst`, and the CPU time of every bench and corner in `doc/cpu.rst`.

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
`signoff/` and prints `signoff/pending`. The clean-clone run named above had not finished after
64 minutes on 8 cores, so a whole CI run takes longer than the 40 minutes it is allowed, and the
CPU of each bench that had finished is in `doc/cpu.rst`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols |
| `spice/` | The comparator bank and the analog top, hand-written SPICE |
| `rtl/` | Calibration engine, encoder and the ngspice co-simulation wrapper |
| `benches/` | ngspice decks, Tcl command benches and the shared feed of the core |
| `scripts/` | Tcl measurement code used by the benches, and the crossed-corner runner |
| `tests/` | tcltest tests of the measurement code, and patches that plant faults |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design review, design failures, crossed corners, tolerance comparisons and CPU time |
