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

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.5 V (MHz) | 476.5 | 485.4 | 475.7 | at most 560 | ring bench |
| highest frequency, band 7 at 1.2 V (MHz) | 1080 | 816.4 | 1400 | at least 700 | ring bench |
| smallest band overlap (%) | 10.3 | 3.85 | 19.75 | at least 3 | ring bench |
| oscillator gain at 625 MHz (MHz/V) | 303 | 127 | 432 | 140 to 300 (plan) | ring bench |
| ring power at 625 MHz (mW) | 1.71 | 1.57 | 2.02 | 3 to 5 (plan) | ring bench |
| static phase error, no mismatch (ps) | -87.7 | not run | not run | -30 to 30 | pfdcp bench |
| deterministic jitter at beta 1/2 (ps pp) | 230 | not run | not run | at most 30 | loop run A |
| reference spur at beta 1/2 (dBc) | -18.8 | not run | not run | at most -32 | loop run A |
| supply power in lock at beta 1/2 (mW) | 3.3 | | | at most 14 at tt | loop run A |
| detector error at beta 1/2, last 32 cycles (ps) | 3.8 | not run | not run | at most 50 | loop run A |
| ngspice CPU per simulated microsecond (s) | 480 | | | | loop run A |

The ring bench is `signoff sim signoff/trellisclock.toml ring --corner CORNER` and the pfdcp bench
`signoff sim signoff/trellisclock.toml pfdcp --corner tt --samples 0`. Loop run A is `python3
benches/loop.py --band 1 --vctrl625 0.665 --segment1-us 0.8` at tt, 0.8 us at beta 0 from VCTRL
0.685 V and a 150 ps phase error, then 1.3 us at beta 1/2. That run locked at VCTRL 0.728 V, but its
beta 0 segment had not settled to the bench's tolerance when beta was stepped, so the bench stopped
before printing, and the figures above were computed from its saved waveforms with the same
measurement code. The sign-off run (`make signoff`) holds the loop bench's own figures.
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
