# trellisclock

trellisclock is the eight-phase 625 MHz transmit clock of a 5 Gb/s serial link on SKY130 at
1.8 V ±5 %, from −40 to 125 °C. A charge-pump PLL multiplies the 156.25 MHz reference by 4 with a
four-stage pseudo-differential ring oscillator, and its loop bandwidth lies near 3 MHz. Once every
reference cycle the ring is realigned to the reference edge. During a select pulse, a share β of
ring stage 0's drivers (0, 1/4, 1/2, 3/4 or 1) switches from the ring's own feedback to the
buffered reference. At β = 0 the IP is a plain PLL.

```
 REF_IN ─> refbuf ─┬─ REFP, REFN ─────────────────────────────────────────┐
                   ├─ REF_PFD ─> pfd ─UP, DN─> cp ─> lpf ─VCTRL─> ring ─R0..R7─> phbuf x8 ─> PH0..PH7
                   └─ REF_LOG                  ^                   ^  ^               │
                            FB ────────────────┘                   │  └── SEL ─┐      │
                                  div <──────────── PH5, PH7 ──────┼───────────┼──────┘
                                   └─> DIV8        bias ─IBCP, IBRG┘ (cp, ring)
```

Every analog block is a hand-written subcircuit of SKY130 devices in `netlist/`, one block a file,
and `netlist/trellis_core.spice` connects them. Sizes come from the scripts in `sizing/`, which read
gm/ID and delay tables made by ngspice sweeps of the PDK's devices (`sizing/tables.py`).

## Ports of trellis_core

| port | direction | function |
|---|---|---|
| REF_IN | in | 156.25 MHz reference |
| BAND2..BAND0 | in | ring band, binary, 7 is fastest |
| INJ3..INJ0 | in | β as a thermometer code (β = 1/2 is 0011) |
| ICP1, ICP0 | in | pump current, 20 µA × (ICP + 1) |
| HOLD | in | drives VCTRL to mid-rail for the band search |
| PD | in | powers the bias block down |
| RSTB | in | holds the divider in reset while low |
| PH0..PH7 | out | eight phases 45° apart, each for a 20 fF load |
| REF_LOG | out | buffered reference for the logic |
| DIV8 | out | ring divided by 8 for the frequency counter |
| VCTRL | analog | control voltage, for monitoring |
| VDD, VSS | supply | 1.8 V |

## Results

Figures from schematic runs of ngspice 45 at the corners of the specification (tt at 1.8 V and
27 °C, ss_hot at 1.71 V and 125 °C, ff_cold at 1.89 V and −40 °C). The run column names the
command that made each figure.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lowest frequency, band 0 at 0.5 V (MHz) | 476.5 | 485.4 | 475.7 | at most 560 |
| highest frequency, band 7 at 1.2 V (MHz) | 1080 | 816.4 | 1400 | at least 700 |
| smallest band overlap (%) | 10.3 | 3.85 | 19.75 | at least 3 |
| oscillator gain at 625 MHz (MHz/V) | 303 | 127 | 432 | 140 to 300 (plan) |
| static phase error, no mismatch (ps) | -87.7 | -11.1 | -117.2 | -30 to 30 |
| static phase error under mismatch, 3 sigma bound of 20 samples (ps) | -171.9 | | | -30 to 30 |
| detector error, last 32 cycles of each segment (ps) | 5.8 | bench stopped | bench stopped | at most 50 |
| deterministic jitter at beta 1/2 (ps pp) | 231 | bench stopped | bench stopped | at most 30 |
| reference spur at beta 1/2 (dBc) | -18.8 | bench stopped | bench stopped | at most -32 |
| supply power in lock at beta 1/2, buffers included (mW) | 3.13 | | | at most 14 at tt |
| settling at beta 0 (us) | 0.67 | | | |
| REFP minus R7 at the mux inputs at beta 0 (ps) | 25.2 | | | |
| ngspice CPU per simulated microsecond (s) | 380 | 358 | 535 | |

Every figure comes from one `signoff run signoff/trellisclock.toml` (through `.ci/run`) on the
schematic. The ring rows come from the ring bench, the static phase error from the pfdcp bench,
and the rest from the loop bench. At ss_hot and ff_cold the loop locks, but the bench stops
before printing because its settling checks fail, so the corners' loop rows are unmet. The CPU
rates there come from the ngspice logs of the same run.
Every unmet row is listed, with its reason, in `signoff/pending`.

## Use

Two commands do the whole set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | runs the closed loop on transistors at tt and prints its figures |
| `make test` | runs the tests of the project's own measurements |

`make ring`, `make pfdcp` and `make signoff` run the ring bench and the detector bench at the three
corners and the whole sign-off. `make tables` remakes the sizing tables.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on PATH, with ngspice and the
SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/trellisclock.toml` runs every bench at every
corner and holds each figure to the specification's limits, which are copied unchanged into
`signoff/trellisclock.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.
`.ci/run` installs what it needs, runs `make test`, runs `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | the leaf blocks and `trellis_core.spice` |
| `sizing/` | gm/ID and delay tables and the sizing script of each block |
| `benches/` | ngspice decks and command benches, the measurements they use, and `behavioural/` models of every block |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |
| `signoff/` | the configuration, the copy of the limits, and the pending list |
