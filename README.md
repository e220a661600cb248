# trellisclock

trellisclock is the eight-phase 625 MHz transmit clock of a 5 Gb/s serial link on SKY130 at
1.8 V ±5 %, from −40 to 125 °C. A charge-pump PLL multiplies the 156.25 MHz reference by 4 with a
four-stage pseudo-differential ring oscillator, and its loop bandwidth lies near 3 MHz. Once every
reference cycle the ring is realigned to the reference edge. During a select pulse, a share β of
ring stage 0's drivers (0, 1/4, 1/2, 3/4 or 1) switches from the ring's own feedback to the
buffered reference. At β = 0 the IP is a plain PLL.

```
 REF_IN -> refbuf -+- REFP, REFN -> two replica stages -> REFT --------------------------------+
                   +- REF_PFD (tap of REFT) -> pfd -UP, DN-> cp -> lpf -VCTRL-> ring -R0..R7-> phbuf x8 -> PH0..PH7
                   +- REF_LOG -> refmon -REFOK-+-> pfd  ^   lockdet              ^  ^  ^          |
                              FB --------------+--------+-------------------------+  |  |          |
                                  div <--- PH0, PH3, PH5, PH7 ---------------------+--+--+----------+
                                   +-> SEL, DIV8       bias -IBCP, IBRG, IBMON-> cp, ring, monitors
```

The reference reaches the stage-0 muxes through two replica ring stages on a mirrored copy of the
ring's bias, with the ring's load, and the detector taps the second one's output, so the detector
and the injection compare edges of the same shape without the reference kicking the ring's bias.
The select window is made from PH3 and PH0 and is centred on the injected edge. Every phase buffer
drives the same gate load, the divider's where it clocks from that phase and a dummy elsewhere.
While refmon finds no reference, REFOK low holds the detector in reset and keeps the select off.
PD high turns off every bias current in the core and parks every node at a rail; only REF_LOG
keeps following REF_IN, so that the logic's clock runs while the logic holds PD high (see the
ports below).

Every analog block is a hand-written subcircuit of SKY130 devices in `netlist/`, one block a file,
and `netlist/trellis_core.spice` connects them. Sizes come from the scripts in `sizing/`, which read
gm/ID and delay tables made by ngspice sweeps of the PDK's devices (`sizing/tables.py`).

## Prerequisites

| tool | use |
|---|---|
| `signoff` on PATH | the sign-off tool of this workplace; only a run whose last line is `SIGNOFF PASS` is signed off |
| ngspice 45 | every transistor bench |
| the SKY130 PDK under `$PDK_ROOT` (`sky130A`) | device models; the scripts stop if `PDK_ROOT` is unset |
| Icarus Verilog 13 | the logic's cocotb bench and reset test |
| Python 3.11 with `requirements.txt` | benches, model and tests (`make setup` installs them) |

## Use

| command | what it does | run time | exit status |
|---|---|---|---|
| `make sim` | runs the loop bench at tt: the beta 0 lock from presets and ten reference cycles at beta 1/2 on transistors, and prints its figures | 26 CPU minutes (loop bench of a4c8a76 at tt) | 0 when the bench's own checks pass, else 1 after every figure is printed |
| `make test` | runs the tests of the measurements, the model and the offset arithmetic | under a minute | 0 when every test passes |
| `.ci/run` | installs what it uses, runs `make test` and the sign-off, and prints `signoff/pending` | 87.3 minutes and 422.3 CPU minutes on all eight cores of an otherwise idle machine (512f859, eight runs at a time; 84.5 and 393.4 on 6240d3c, before the reference step moved to the fine step); 81.1 minutes and 161.1 CPU minutes on two cores of an otherwise idle machine (7536af7, with the search fault not yet listed as pending); 168 and 303 on two cores of a busy machine (4a3fbfb) | 0 when the sign-off ends `SIGNOFF PASS` or `SIGNOFF OPEN` |

| further target | what it does |
|---|---|
| `make ring`, `make pfdcp`, `make phases`, `make injlock` | that bench at tt, ss_hot and ff_cold (injlock holds VCTRL and finds the beta 1/2 operating point by the pump's net charge) |
| `make loop-corners`, `make lock-plots` | the loop bench at every corner, and its lock transients drawn into `doc/` from those runs |
| `make loop-full` | the loop bench with the whole beta 1/2 run on transistors, judged on two windows 1 us apart, then the fine window, at every corner (outside CI, 47, 51 and 64 CPU minutes at tt, ss_hot and ff_cold in the runs of a4c8a76; exits 1 at tt and ff_cold, where DJ at the 32 ps step differs by more than 5 % between the windows) |
| `make cells` | the bias, pump, divider and monitor decks at the three corners |
| `make logic` | the logic's cocotb cases and reset test, with a deck of the core at tt that tells the cases what REF_LOG does while PD is high |
| `make model` | crossover, phase margin and settling of the loop model at every corner and beta code |
| `python3 -m model params RUN/fit.json ...`, `python3 -m model tables` | `model/params/CORNER.json` from the `fit.json` that a model bench run wrote at that corner (generated files, which the logic bench reads and the model bench's rows model_params_change and model_params_delta_change compare with each new fit), then `doc/model_tables.rst` and its plot from them |
| `make refstop` | the reference stopped for 300 ns in a transistor run of the core at beta 1/2 and 1 (outside CI) |
| `make phases-known-answer` | the phases bench with the ring servoed 0.3 % fast and slow (outside CI) |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.71 V, and the passives against the transistors (outside CI) |
| `make known-answer` | the offset bench against a planted delay in the detector's reference tap (outside CI) |
| `make ph7-load` | the offset bench with PH7 at its nominal 20 fF and at 30 fF, at every corner, and the two offsets (outside CI) |
| `make breakdown JOBS=N` | the offset under mismatch with one group of blocks mismatched at a time (tap and phase buffers, detector, pump, replica stages and ring bias), 8 tt samples each, and the whole circuit on the same seeds (outside CI) |
| `make signoff` | the whole sign-off |
| `make tables` | remakes the sizing tables |

## Ports of trellis_core

| port | direction | function |
|---|---|---|
| REF_IN | in | 156.25 MHz reference |
| BAND2..BAND0 | in | ring band, binary, 7 is fastest |
| INJ3..INJ0 | in | β as a thermometer code (β = 1/2 is 0011) |
| ICP1, ICP0 | in | pump current, 20 µA × (ICP + 1) |
| HOLD | in | drives VCTRL to mid-rail for the band search |
| PD | in | powers the core down while high: every bias current is off, the ring parks with R0 to R3 low and R4 to R7 high, REF_IN reaches REF_LOG alone, REFOK, VLOW and VHIGH are low, the divider is reset, and every other output lies at a rail |
| RSTB | in | holds the divider in reset while low (PD high resets it too) |
| PH0..PH7 | out | eight phases 45° apart, each for a 20 fF load; the detector's feedback is clocked from a stage of R7's buffer of its own, so PH7's load does not move the offset |
| REF_LOG | out | buffered reference for the logic; it follows REF_IN whatever PD is, so that clk78 runs in power-down |
| DIV8 | out | ring divided by 8 for the frequency counter |
| VCTRL | analog | control voltage, for monitoring |
| VDD, VSS | supply | 1.8 V |

## Results

Figures from schematic runs of ngspice 45 at the corners of the specification (tt at 1.8 V and
27 °C, ss_hot at 1.71 V and 125 °C, ff_cold at 1.89 V and −40 °C). The run column names the
command that made each figure: "sign-off" is `signoff run signoff/trellisclock.toml` through
`.ci/run` on a clean clone of commit a4c8a76, pinned to two cores, which ended `SIGNOFF OPEN` with
every failure listed in `signoff/pending`. Its loop bench is the two-run form: the beta 0 lock from
presets on transistors, then ten or more reference cycles at beta 1/2 from the operating point of
the model fitted in the same run.
"BENCH bench of COMMIT" or "BENCH deck of COMMIT" (c0b90a2 or b0579b8) is `signoff sim
signoff/trellisclock.toml BENCH --corner CORNER` on that commit's netlist at each corner,
schematic, outside a sign-off run. The logic bench of b0579b8 read the fits that the model bench of b0579b8 made,
which `model/params` holds from the commit after it. "Clean-clone CI run of COMMIT" is `.ci/run` on a clean clone of that
commit, with all eight cores of an otherwise idle machine, schematic.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.5 V (MHz) | 425.6 | 378.1 | 492.2 | at most 560 | ring bench of c0b90a2 |
| highest frequency, band 7 at 1.2 V (MHz) | 1117 | 852.4 | 1503 | at least 700 | ring bench of c0b90a2 |
| smallest band overlap (%) | 13.82 | 9.27 | 16.61 | at least 3 | ring bench of c0b90a2 |
| oscillator gain at 625 MHz, read before the bias settles (MHz/V) | 299 | 101 | 480 | 140 to 300 (plan) | ring bench of c0b90a2 |
| longer over shorter of R0's rise and fall, worst band and VCTRL, read before the bias settles | 1.228 | 1.210 | 1.208 | at most 1.2 (own row) | ring bench of c0b90a2 |
| band-hold margin, band picked at one temperature and supply extreme and held at the other (mV) | −60.4 | −663.9 | +254.8 | at least 0 (own row) | ring bench of c0b90a2 with the RTL's band rule |
| ring drift at a fixed band and VMID over −40 to 125 °C and 1.71 to 1.89 V (%) | 17.31 | 27.52 | 6.12 | | ring bench of c0b90a2 (21.37, 31.76 and 7.75 on bb30dda, before the converter's tails) |
| offset at beta 1/2, from the pump's null with injection at beta 1/2 (ps) | −11.81 | −9.22 | +6.02 | ±30 | `python3 benches/pfdcp.py --corner CORNER` on b0579b8 |
| the same with 10 fF more on PH7 (ps) | −12.59 | −9.77 | +6.94 | | `python3 benches/pfdcp.py --ph7-extra-ff 10 --corner CORNER` on b0579b8 |
| offset under mismatch, 3σ about the mean of 20 tt samples (ps) | −112.3 to +106.5 | | | ±30 | clean-clone CI run of 6240d3c, offset bench |
| injection gain β_eff for β = 1/4, 1/2, 3/4, 1 | 0.22, 0.49, 0.91, 1.42 | 0.26, 0.54, 0.89, 1.24 | 0.29, 0.60, 1.09, 1.74 | within 0.1 of β (plan) | `python3 benches/pfdcp.py --corner CORNER` on b0579b8 |
| select rise and fall margins at the mux (ps) | 317, 227 | 190, 179 | 425, 294 | at least 100 | `python3 benches/pfdcp.py --corner CORNER` on b0579b8 |
| adjacent phase-spacing error at beta 1/2, ring servoed to 625 MHz within 0.02 % (ps) | 3.95 | 3.77 | 6.30 | at most 10 | clean-clone CI run of 556c0a1, phases bench |
| the same under mismatch, 3σ band about the mean of 16 tt samples (ps) | −1.1 to 94.0 | | | at most 10 | clean-clone CI run of 6240d3c, phases bench |
| detector lock error, every segment, in bands 1, 2 and 0 (ps) | 9.9 | 22.5 | 7.4 | at most 50 | loop bench of b0579b8 |
| deterministic jitter at beta 1/2, window at 7.9 ps, in bands 1, 2 and 0 (ps pp) | 5.38 | 2.03 | 6.27 | at most 30 | loop bench of b0579b8 |
| the same at ss_hot in band 3 (ps pp) | | 8.38 | | at most 30 | `python3 benches/loop.py --corner ss_hot --band 3 --vctrl-guess 0.70` on b0579b8 |
| deterministic jitter at beta 0 (ps pp) | 1.3 | 1.7 | 3.1 | | sign-off run of 2a798ca, loop bench |
| reference spur at beta 1/2, in bands 1, 2 and 0 (dBc) | −48.9 | −67.0 | −48.8 | at most −32 | loop bench of b0579b8 |
| the same at ss_hot in band 3 (dBc) | | −45.0 | | at most −32 | `python3 benches/loop.py --corner ss_hot --band 3 --vctrl-guess 0.70` on b0579b8 |
| supply power in lock at beta 1/2, buffers included, in bands 1, 2 and 0 (mW) | 4.47 | 4.03 | 5.17 | at most 14 at tt | loop bench of b0579b8 (3.95 at ss_hot in band 3, `python3 benches/loop.py --corner ss_hot --band 3 --vctrl-guess 0.70` on b0579b8) |
| model against transistors after a 100 ps reference step, in bands 1, 2 and 0 (%) | 6.04 | 5.19 | 8.12 | at most 20 | loop bench of f3f2b5e, the step and a run without it at 7.9 ps, agreement model from the bench's own decks (11.88 at ss_hot in band 3 with the step read at 32 ps against the lock, `python3 benches/loop.py --corner ss_hot --band 3 --vctrl-guess 0.70` on b0579b8) |
| REFT minus R7 at the muxes at beta 0 (ps) | −5.6 | −7.5 | 5.9 | | sign-off, loop bench |
| ngspice CPU per simulated microsecond at 32 ps and at 7.9 ps, two benches on two cores (s) | 1118, 2345 | 905, 2416 | 1125, 3010 | | sign-off, loop bench |
| random jitter at beta 1/2, an estimate (ps rms) | 4.36 | 2.73 | 4.92 | at most 8 | model bench of b0579b8 |
| crossover and phase margin at beta 0, with the lag from VCTRL to the ring's frequency (model) | 5.17 MHz, 56.6° | 3.55 MHz, 56.1° | 9.67 MHz, 49.7° | at least 45° (own row) | model bench of b0579b8 |
| cold start to locked at beta 1/2 (µs) | 4.934 | 4.525 | 4.525 | at most 5 | the RTL of b0579b8 against the model bench's fits of b0579b8, one cocotb cold start each (model) |
| the same from rst_n, the reference running throughout and REF_LOG from the core's transistors while PD is high (µs) | 4.934 | | | at most 5 | logic bench of b0579b8, case cold_start_from_reset (model, tt fit) |
| supply current with PD high and REF_IN low (µA) | 0.028 | 0.532 | 0.0064 | at most 10 (own row) | pd deck of b0579b8 |
| the same with the reference running, REF_LOG following it (µA) | 3.23 | | | | logic bench of b0579b8, its deck of the core at tt |
| farthest block output from its rail with PD high and REF_IN low (mV) | 0.0013 | 0.024 | 0.0010 | at most 100 (own row) | pd deck of b0579b8 |
| PD falling to PH0's fourth rise (ns) | 107.7 | 179.3 | 75.4 | at most 300 (own row) | restart deck of b0579b8 |
| ring at its fastest, band 7 with VCTRL at the supply (MHz) | 1121 | 855 | 1511 | | div deck of c0b90a2 |
| highest divider clock that still counts, 25 % steps up to twice the ring's (MHz) | 1681 | 1710 (last step) | 3022 (last step) | | div deck of c0b90a2 |
| divider margin over the ring at its fastest (%) | 50 | 100 | 100 | at least 25 (own row) | div deck of c0b90a2 |
| IBRG drift over −40 to 125 °C (%) | 0.42 | 0.44 | 0.19 | | bias deck |
| C1 within 10 mV of VMID under HOLD (ns) | 106 | 145 | 72 | at most 200 (plan) | cp deck, the pump with the buffer's own bias line |
| lockdet window, early and late (ps) | 106 | 138 | 82 | 60 to 160 (own row) | sign-off, lockdet deck |
| vcmon trips over 1.71 to 1.89 V (V) | 0.545 to 0.556, 1.139 to 1.161 | 0.548 to 0.559, 1.145 to 1.168 | 0.548 to 0.559, 1.145 to 1.168 | 0.53 to 0.57, 1.12 to 1.18 (own rows) | sign-off, vcmon deck |
| REFOK falls after the reference stops (ns) | 20.6 | 29.0 | 15.0 | at most 50 (own row) | refmon deck of b0579b8 |

The loop bench presets band 1, 2 and 0 at tt, ss_hot and ff_cold, and its rows above hold for
those bands. At tt and ff_cold these are the bands that the model's fit names (`doc/model_tables.rst`,
Fits) and the search picks. At ss_hot the fit names band 3, whose 625 MHz point at 0.704 V lies
nearer VMID, and the model's gain, phase margin and random jitter there are band 3's; the search,
run against the same fit, picks band 2 and locks at 1.041 V (logic bench of b0579b8, case
cold_start_corners), since band 2 counts 61.5 against 64 at VMID and band 3 counts 67.2 (model).
Both bands reach 625 MHz inside the control window at ss_hot, so the rows for band 3 give the
worse of the two: 8.38 ps pp and −45.0 dBc.

| logic figure | value | limit | run |
|---|---|---|---|
| cocotb cases against the model, on the fits in model/params | 19, one failed (end_band_window_edges: ss_hot band 0 locks at 5.344 µs) | at least 7, no failure | logic bench of b0579b8 |
| outputs unknown after reset | 0 | 0 | sign-off, logic bench |

The bias and cp figures come from `signoff sim signoff/trellisclock.toml BENCH --corner CORNER`
on the same bias and pump blocks. The reference-stop run (`make refstop`, tt, on the netlist before
the select gates were resized and the starving references filtered, not run again since) keeps the ring running at about
610 MHz while the reference is missing, stops the select 20.5 ns after the last edge, holds VCTRL
within 0.05 mV and relocks in 0.53 µs at beta 1 and 0.56 µs at beta 1/2.

## Sign-off

`signoff run signoff/trellisclock.toml` runs every bench at every corner and holds each figure to
the specification's limits, which are copied unchanged into `signoff/trellisclock.limits.toml`,
and to the project's own rows in `signoff/trellisclock.toml`. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, with its reason. `.ci/run` installs what it
needs, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

The sign-off run of a4c8a76 took 140 minutes and 262 CPU minutes (259 user, 3.2 system) pinned to
two cores, against the 110 minutes and 150 CPU minutes that a two-core CI machine allows (open, see
`signoff/pending`). The run of 4a3fbfb, pinned to two cores while the other six carried other
bench runs and a second sign-off run, took 168 minutes and 303 CPU minutes (292 user, 10.7
system). Each bench's share, from its own CPU figure or, for the decks, from the first and last
file of its run folder:

| bench | CPU minutes, a4c8a76 | CPU minutes, 4a3fbfb on a busy machine |
|---|---|---|
| ring, three corners | 20.9 | 22.3 |
| phases, three corners and 16 mismatch samples | 6.5 + 55.9 | 8.1 + 53.0 |
| pfdcp (offset), three corners and 20 mismatch samples | 8.5 + 62.5 | 10.6 + 71.3 |
| loop, tt, ss_hot and ff_cold | 23.9, 27.4, 30.9 | 26.7, 32.6, 42.7 |
| model, three corners | 6.1 | 9.3 |
| div, lockdet, refmon and vcmon decks, logic | 7.1 | 9.6 |
| faults (filter C1, feedback inverter, logic) | 8.0, 0.9, 2.2 | 9.9, 0.9, 1.8 |

The run of cc98005 on a clean clone, pinned to six cores, took 88 minutes and ended `SIGNOFF FAIL`
for one reason alone: model_agreement, met at every corner, still stood in `signoff/pending`, and
the row has been removed since. Its CPU minutes: ring 26.1, phases 59.9 (16 samples 52.4), pfdcp
81.0 (20 samples 70.4), loop 27.7, 38.4 and 44.3, model 23.2, logic 3.4, decks 7.6, faults 19.5.

The run of 2a798ca on a clean clone, pinned to six cores, took 86 minutes and ended `SIGNOFF
OPEN` with exit status 0 and every fault caught. Its CPU minutes: ring 26.2, phases 58.4 (16
samples 49.9), pfdcp 102.2 (20 samples 91.4, up to 6.2 a sample with the cycles at beta 1/2),
loop 27.7, 36.5 and 38.4, model 23.3, logic 3.2, decks 7.0, faults 19.7.

Since bebf709 the model bench runs the offset measurement, the lag deck and the hold deck itself,
7 to 9 CPU minutes a corner in the runs of bebf709 on a busy machine instead of 2.5 to 3.6, and
the filter C1 fault reruns it at every corner.

The same decks take up to three times as much CPU on some days as on others. Each bench's
`minutes` in `signoff/trellisclock.toml` is at least twice the slowest run recorded for it; the
readings and their runs are in "Divider deck over its time-out on a slower machine" in
`doc/design_notes.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | the leaf blocks and `trellis_core.spice` |
| `sizing/` | gm/ID and delay tables and the sizing script of each block |
| `rtl/`, `tb/` | the SystemVerilog logic, its cocotb cases against the model and its reset test |
| `model/` | the edge-by-edge loop model, its fit and its transfer functions |
| `benches/` | ngspice decks and command benches, the measurements they use, and `behavioural/` models of every block |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, model tables and plots |
| `signoff/` | the configuration, the copy of the limits, and the pending list |
