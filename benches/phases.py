#!/usr/bin/env python3
"""Phases bench: spacing of the eight output phases, ring servoed to 625 MHz, then realigned at beta 1/2."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from loop import BenchError  # noqa: E402

CORE = ROOT / "netlist" / "trellis_core.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
F_RING = 4 * F_REF
EDGE = 100e-12
CONTROL_OHMS = 1e3

# per corner, from nominal runs of this bench at 16 ps: band, control voltage of 625 MHz, gain
# there in MHz/V, and REFT's lead on R7 in ps for a free ring that injection will hold where it
# is. REFT stands in for R7 at stage 0's muxes, so under mismatch the lead moves less than
# REFT's place in the select pulse, which also carries the divider's and buffers' mismatch.
START = {"tt": (1, 0.73721, 300, 11.8), "ss_hot": (2, 1.0085, 106, 10.5), "ff_cold": (0, 0.69582, 561, 4.2)}

# bias lag per corner, from the ring's period after a control step: a window of one reference
# cycle that starts t after the step still misses amplitude * exp(-t / tau) of it. The kicked
# ring's start decays with about the same pole, PB recovering from the pull of the first edges,
# and its first four periods run faster than the settled ring by the excess given.
LAG = {"tt": (3.1e-9, 0.75, 0.0135), "ss_hot": (8.5e-9, 0.65, 0.0139), "ff_cold": (2.9e-9, 0.6, 0.0079)}

# the slowest corner's lag stands in at any other corner
SLOWEST = "ss_hot"

# a control step of at most EMPHASIS_VOLTS first goes twice as far for tau ln 2, which brings
# the bias pole to its end at once. The lag left covers a 20 mV step at 0.737 V and a 9 mV step
# of mismatch sample 1 at 0.66 V, both at tt. Larger steps swing the converter too far for the
# pole to stay as measured, and the other corners were not measured.
EMPHASIS = {"tt": (2.6e-9, 0.45)}
EMPHASIS_VOLTS = 0.03

# a ring more than FAR from its target steps after its first window
FAR = 0.01

# REFT is held at its lead for every window of a ring this near its target, where it drifts
# less than 20 ps a reference cycle
NEAR = 0.003

SELECT = "x1.sel"
MUX_SELECT = "x1.xring.s0"
REFT = "x1.reft"
PHASES = [f"v(ph{k})" for k in range(8)]
RING = "x1.r7"
TRACK = ["v(ph0)", f"v({SELECT})", f"v({REFT})", "v(ref_in)", f"v({RING})"]
SAVE = PHASES + [f"v({SELECT})", f"v({REFT})", "v(ref_in)", f"v({MUX_SELECT})", f"v({RING})"]
FATAL = re.compile(r"\berror\b|timestep too small|singular matrix|aborted", re.I)


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="band, 0 to 7")
    parser.add_argument("--vctrl", type=float, help="starting control voltage")
    parser.add_argument("--gain", type=float, help="oscillator gain of the servo's first step, MHz/V")
    parser.add_argument("--lead-ps", type=float, help="REFT's lead on R7 where injection holds a free ring")
    parser.add_argument("--window", type=float, nargs=2, default=(0.5, 1.2), help="control window, V")
    parser.add_argument("--goal-pct", type=float, default=0.01, help="residue at which the servo stops")
    parser.add_argument("--residue-pct", type=float, default=0.02, help="largest residue of a valid run")
    parser.add_argument("--settled-pct", type=float, default=0.003,
                        help="largest bias lag left in a window that reads the residue")
    parser.add_argument("--target-offset-pct", type=float, default=0.0,
                        help="servo the ring this far from 625 MHz instead, for known-answer runs")
    parser.add_argument("--servo-windows", type=int, default=16,
                        help="reference cycles of free running the servo may use")
    parser.add_argument("--lag-spread", type=float, default=0.3,
                        help="relative error of the bias lag model in a servo estimate")
    parser.add_argument("--gain-spread", type=float, default=0.1,
                        help="relative error of a gain that the sample has not measured")
    parser.add_argument("--beta", type=float, default=0.5,
                        help="share of a phase error that one realignment removes at beta 1/2")
    parser.add_argument("--cycles", type=int, default=2, help="fewest reference cycles with injection")
    parser.add_argument("--max-cycles", type=int, default=10, help="most reference cycles with injection")
    parser.add_argument("--converged-pct", type=float, default=0.004,
                        help="largest offset of the read cycle's mean frequency from 625 MHz")
    parser.add_argument("--converged-ps", type=float, default=0.3,
                        help="largest move of REFT's place over the read cycle")
    parser.add_argument("--reset-release-ns", type=float, default=2.0)
    parser.add_argument("--max-step-ps", type=float, default=16.0,
                        help="step of the whole run; the ring's frequency depends on it")
    parser.add_argument("--lock-pct", type=float, default=0.005,
                        help="largest offset of the injected ring's mean frequency from 625 MHz")
    parser.add_argument("--moved-ps", type=float, default=30.0,
                        help="largest move of REFT in lock from where the servo held it")
    parser.add_argument("--stop-ns", type=float, default=400.0, help="end of the transient, never reached")
    parser.add_argument("--dir", help="work folder outside signoff")
    return parser.parse_args()


# inputs and decks

def core_cells():
    """Names of the subcircuits that trellis_core instantiates."""
    cells, lines = [], []
    for line in CORE.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0][0].lower() == "x" and tokens[-1].lower() not in cells:
            cells.append(tokens[-1].lower())
    if not cells:
        raise BenchError(f"{CORE} instantiates no cell")
    return cells


def build_inputs(corner, workdir):
    """Header path, vdd and cell netlist, from signoff or from the kit."""
    cells = core_cells()
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = netlist.read_text()
    else:
        sys.path.insert(0, str(ROOT / "sizing"))
        import kit
        if corner not in kit.CORNERS:
            raise BenchError(f"unknown corner {corner}")
        header = workdir / "header.spice"
        header.write_text(kit.header(corner))
        vdd = kit.CORNERS[corner]["vdd"]
        text = "\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in cells)
        netlist = workdir / "cells.spice"
        netlist.write_text(text)
    present = {name.lower() for name in re.findall(r"(?im)^[ \t]*\.subckt[ \t]+(\S+)", text)}
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}")
    return header, vdd, netlist


def control_source(name, level, vdd):
    """Level 0 or 1 through the control resistor, as a PWL that the run may alter."""
    return (f"v{name} {name}_drv 0 pwl(0 {level * vdd:.6g})\n"
            f"r{name} {name}_drv {name} {CONTROL_OHMS:g}")


def reference_wave(rise, now, high, vdd, hold=0.2e-9):
    """PULSE parameters of a square wave with rising edges at rise + k T_REF, in run time.

    The wave holds the level it has at `now` until its first edge of the other direction after
    now + hold, so altering the source there moves the reference's phase without a step at REF_IN.
    """
    edge = (rise + (T_REF / 2 if high else 0.0)) % T_REF
    first = edge + math.ceil((now + hold - edge) / T_REF) * T_REF
    start, other = (vdd, 0.0) if high else (0.0, vdd)
    return [start, other, first - EDGE / 2, EDGE, EDGE, T_REF / 2 - EDGE, T_REF]


def switch_wave(level, at, vdd):
    """PWL points of a control input that holds `level` and toggles once at `at`."""
    before, after = level * vdd, (1 - level) * vdd
    return [0.0, before, at, before, at + EDGE, after]


def deck(setup):
    vdd = setup["vdd"]
    band = setup["band"]
    reference = " ".join(f"{value:.6e}" for value in reference_wave(setup["rise"], 0.0, False, vdd))
    lines = [
        "* trellisclock phases",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {CORE}",
        "",
        f"vsup vdd 0 {vdd:.6g}",
        "",
        "* the pump runs into this stiff source and sets nothing",
        f"vvctrl vctrl 0 pwl(0 {setup['vctrl']:.6g})",
        "",
        f"vref ref_drv 0 pulse({reference})",
        "rref ref_drv ref_in 50",
        "",
    ]

    # beta 1/2 is inj 0011
    lines += [control_source(name, level, vdd) for name, level in
              (("band2", band >> 2 & 1), ("band1", band >> 1 & 1), ("band0", band & 1),
               ("inj3", 0), ("inj2", 0), ("inj1", 0), ("inj0", 0), ("icp1", 0), ("icp0", 1),
               ("hold", 0), ("pd", 0))]
    release = setup["reset_release"]
    lines.append(f"vrstb rstb_drv 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:.6g})")
    lines += [f"rrstb rstb_drv rstb {CONTROL_OHMS:g}", ""]

    lines += [
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]

    # a running ring's levels, which otherwise rests at its metastable point
    levels = (1, 0, 0, 0, 0, 1, 1, 1)
    lines.append(".ic " + " ".join(f"v(x1.r{k})={level * vdd:.6g}" for k, level in enumerate(levels)))
    lines += ["", ".options method=trap klu", ".end"]
    return "\n".join(lines) + "\n"


# one ngspice process, paused and altered between stretches of a single transient

class Session:
    def __init__(self, workdir, name, text, step, stop):
        self.workdir = workdir
        self.name = name
        self.step = step
        self.stop = stop
        self.now = 0.0
        self.started = False
        self.count = 0
        (workdir / f"{name}.sp").write_text(text)
        init = workdir / ".spiceinit"
        if not init.exists():
            init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.log = open(workdir / f"{name}.log", "w")
        self.usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=workdir, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command(["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save " + " ".join(SAVE)])

    def command(self, lines):
        """Send control lines and wait for their echo marker; ngspice's complaints fail the run."""
        self.count += 1
        marker = f"@@phases{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended before {lines[0]!r} in {self.workdir}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during {lines[0]!r} in {self.workdir}/{self.name}.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        fatal = [line.strip() for line in output if FATAL.search(line) and "error(s)" not in line.lower()]
        if fatal:
            raise BenchError(f"ngspice failed in {self.workdir}/{self.name}.log: {fatal[0]}")
        return output

    def advance(self, until):
        """Run the transient to the first time point after `until`."""
        if until <= self.now:
            return
        if until >= self.stop:
            raise BenchError(f"the run would pass its end at {self.stop * 1e9:.0f} ns")
        lines = ["delete all", f"stop when time > {until:.9e}"]
        lines.append("resume" if self.started else f"tran {self.step:.4e} {self.stop:.6e} 0 {self.step:.4e}")
        self.command(lines)
        self.started = True
        self.now = until

    def read(self, names):
        path = self.workdir / f"{self.name}.txt"
        self.command([f"wrdata {path.name} {' '.join(names)}"])
        data = measure.read_wrdata(path, names)
        if data["time"][-1] < self.now:
            raise BenchError(f"the transient ended at {data['time'][-1]:.4e} s, before {self.now:.4e} s")
        self.now = float(data["time"][-1])
        return data

    def alter(self, source, kind, values):
        self.command([f"alter @{source}[{kind}] = [ {' '.join(f'{value:.9e}' for value in values)} ]"])

    def close(self):
        """Ngspice's counts into the log, then its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.command(["rusage all"])
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BenchError, BrokenPipeError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - self.usage.ru_utime) + (after.ru_stime - self.usage.ru_stime)


# edges, windows and places

def align_stop(rise, at_least, clear=0.4e-9):
    """First time after at_least at least `clear` from every edge of the reference."""
    into = (at_least - rise) % (T_REF / 2)
    if into < clear:
        return at_least + clear - into
    if into > T_REF / 2 - clear:
        return at_least + T_REF / 2 - into + clear
    return at_least


def select_windows(t, select, level):
    """(rise, fall) of every whole select pulse."""
    rises = measure.crossings(t, select, level)
    falls = measure.crossings(t, select, level, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    return np.array(windows).reshape(-1, 2)


def window_after(edges, start, periods=4):
    """Mean frequency of the first `periods` ring periods from the first edge at or after start,
    with that window's first and last edge; None when the edges end before it."""
    begin = int(np.searchsorted(edges, start))
    if begin + periods >= len(edges):
        return None
    first, last = edges[begin], edges[begin + periods]
    return periods / (last - first), float(first), float(last)


def frequency(data, level, stop, cycles):
    """Mean ring frequency over the last whole reference cycles, and that of each of them."""
    ph0 = measure.crossings(data["time"], data["v(ph0)"], level)
    ph0 = ph0[ph0 <= stop]
    count = 4 * cycles
    if len(ph0) < count + 1:
        raise BenchError(f"PH0 has {len(ph0)} edges, {count + 1} are needed")
    window = ph0[-count - 1:]
    each = [4 / (window[4 * (k + 1)] - window[4 * k]) for k in range(cycles)]
    return count / (window[-1] - window[0]), each


def placements(data, level, after=0.0):
    """REFT's rise less the middle of each whole select pulse after `after`, with the pulses."""
    t = data["time"]
    windows = select_windows(t, data[f"v({SELECT})"], level)
    windows = windows[windows[:, 0] >= after]
    reft = measure.crossings(t, data[f"v({REFT})"], level)
    if not len(windows):
        raise BenchError("no whole select pulse in the run")
    if not len(reft):
        raise BenchError("no REFT edge in the run")
    middles = windows.mean(axis=1)
    nearest = reft[np.argmin(np.abs(reft[None, :] - middles[:, None]), axis=1)]
    return (nearest - middles + T_REF / 2) % T_REF - T_REF / 2, windows


def leads(data, level, after=0.0):
    """REFT's rise less R7's, both the ones nearest the middle of each whole select pulse after
    `after`: R7 is the edge that REFT stands in for at stage 0's muxes."""
    t = data["time"]
    windows = select_windows(t, data[f"v({SELECT})"], level)
    windows = windows[windows[:, 0] >= after]
    reft = measure.crossings(t, data[f"v({REFT})"], level)
    ring = measure.crossings(t, data[f"v({RING})"], level)
    if not len(windows) or not len(reft) or not len(ring):
        raise BenchError("no select pulse, REFT or R7 edge to compare")
    middles = windows.mean(axis=1)
    nearest_reft = reft[np.argmin(np.abs(reft[None, :] - middles[:, None]), axis=1)]
    nearest_ring = ring[np.argmin(np.abs(ring[None, :] - middles[:, None]), axis=1)]
    return (nearest_reft - nearest_ring + T_REF / 2) % T_REF - T_REF / 2


def placement(data, level):
    """REFT's rise less the middle of the last whole select pulse, and that pulse's fall."""
    offsets, windows = placements(data, level)
    return float(offsets[-1]), float(windows[-1, 1])


# servo arithmetic

def start_estimate(first, second, ratio):
    """Final value of a transient that decays by `ratio` from one window to the next."""
    return second - (first - second) * ratio / (1 - ratio)


def lag_left(delay, tau, amplitude):
    """Share of a control step still missing in a window that starts `delay` after the step."""
    return amplitude * math.exp(-max(delay, 0.0) / tau)


def lag_delay(share, tau, amplitude):
    """Shortest delay after a step at which a window misses at most `share` of it."""
    if share <= 0:
        raise BenchError(f"a lag share must be positive, got {share:g}")
    return max(0.0, tau * math.log(amplitude / share))


def lag_corrected(found, before, share):
    """Settled frequency of a window that still misses `share` of the step from `before`."""
    return (found - share * before) / (1 - share)


def next_volts(points, target, gain):
    """Newton step from the last (volts, hertz) point, with the secant's slope of the last two
    where it lies within a factor of two of the given gain."""
    volts, found = points[-1]
    slope = gain
    if len(points) > 1:
        (v1, f1), (v2, f2) = points[-2:]
        if v2 != v1 and 0.5 <= (f2 - f1) / (v2 - v1) / gain <= 2:
            slope = (f2 - f1) / (v2 - v1)
    return volts + (target - found) / slope


# main

def main():
    args = parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir)
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"phases_{args.corner}_"))
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)

    header, vdd, netlist = build_inputs(args.corner, workdir)
    band, volts, gain, lead = START.get(args.corner, (None, None, None, None))
    band = args.band if args.band is not None else band
    volts = args.vctrl if args.vctrl is not None else volts
    gain = args.gain if args.gain is not None else gain
    lead = args.lead_ps if args.lead_ps is not None else lead
    if None in (band, volts, gain, lead):
        raise BenchError(f"no starting point at {args.corner}; give --band, --vctrl, --gain and --lead-ps")
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is outside 0 to 7")
    if not 1 <= args.cycles <= args.max_cycles:
        raise BenchError("--cycles must lie between 1 and --max-cycles")

    tau, amplitude, kick = LAG.get(args.corner, LAG[SLOWEST])
    emphasis = EMPHASIS.get(args.corner)
    half = vdd / 2
    target = F_RING * (1 + args.target_offset_pct / 100)
    goal = args.goal_pct / 100 * target
    settled = args.settled_pct / 100 * target
    gain *= 1e6
    # injection holds a fast ring with REFT late, by the frequency error over beta
    expected_lead = lead * 1e-12 + args.target_offset_pct / 100 * T_REF / args.beta
    step = args.max_step_ps * 1e-12
    setup = dict(header=header, netlist=netlist, vdd=vdd, band=band, vctrl=volts, rise=1e-9,
                 reset_release=args.reset_release_ns * 1e-9)
    state = dict(rise=setup["rise"], volts=volts)
    session = Session(workdir, "phases", deck(setup), step, args.stop_ns * 1e-9)

    def log(text):
        print(f"{session.now * 1e9:7.2f} ns: {text}", file=sys.stderr)

    def pause(at_least):
        """Run on to a time clear of the reference's edges, then read the tracked vectors."""
        session.advance(align_stop(state["rise"], at_least))
        return session.read(TRACK)

    def ph0_edges(data):
        return measure.crossings(data["time"], data["v(ph0)"], half)

    def move_reference(data, target_lead):
        """Shift the reference so that REFT's next rises lead R7 by target_lead."""
        shift = target_lead - leads(data, half)[-1]
        if abs(shift) < 1e-13:
            return
        state["rise"] += shift
        high = data["v(ref_in)"][-1] > half
        session.alter("vref", "pulse", reference_wave(state["rise"], session.now, high, vdd))

    def set_control(value, at):
        session.alter("vvctrl", "pwl", [0.0, state["volts"], at, state["volts"], at + EDGE, value])
        state["volts"] = value

    period = 1 / target

    # REFT at its lead as soon as the select pulses run, so that the windows read the free ring
    # where the reference will sit in lock
    data = pause(3e-9 + 2.5 * period)
    while not len(select_windows(data["time"], data[f"v({SELECT})"], half)):
        data = pause(session.now + period)
    move_reference(data, expected_lead)

    # kicked start: a ring far from its target steps after the first window, read with the
    # kick's excess. Until the first step each further window extrapolates the start along the
    # bias pole from the window before, within a fifth of what it adds and a twentieth of the
    # change, because the start is not quite one pole at every corner.
    data = pause(3e-9 + 4.2 * period)
    edges = ph0_edges(data)
    while len(edges) < 5:
        data = pause(session.now + period)
        edges = ph0_edges(data)
    f1 = 4 / (edges[4] - edges[0])
    estimate = f1 / (1 + kick)
    start = (edges[0], f1 - estimate, 0.1 * abs(f1 - estimate))
    uncertainty = start[2]
    previous = (f1, edges[0])
    windows = 1
    last = edges[4]
    steps = []
    points = []
    log(f"start at {volts:.5f} V: {f1 / 1e6:.4f} MHz, "
        f"{estimate / 1e6:.4f} +- {uncertainty / 1e6:.4f} settled")

    def start_update(found, begin):
        ratio = math.exp(-(begin - previous[1]) / tau)
        final = start_estimate(previous[0], found, ratio)
        spread = 0.2 * abs(found - final) + 0.05 * abs(found - previous[0])
        return final, spread, (begin, found - final, spread)

    def lag_terms(begin, current):
        """Lag in a window that begins at `begin` from the start and every step before the last,
        signed, with its uncertainty, and the whole lag's bound with the last step at `current`."""
        at, size, spread = start
        decay = math.exp(-(begin - at) / tau)
        value, error, bound = size * decay, spread * decay, (abs(size) + spread) * decay
        for index, (at, before, _, step_tau, step_amplitude) in enumerate(steps):
            after = steps[index + 1][1] if index + 1 < len(steps) else current
            share = lag_left(begin - at, step_tau, step_amplitude)
            term = -share * (after - before)
            bound += abs(term) * (1 + args.lag_spread)
            if index + 1 < len(steps):
                value += term
                error += args.lag_spread * abs(term)
        return value, error, bound

    def settled_estimate(found, begin):
        value, error, _ = lag_terms(begin, 0.0)
        if not steps:
            return found - value, error
        at, before, before_error, step_tau, step_amplitude = steps[-1]
        share = lag_left(begin - at, step_tau, step_amplitude)
        final = lag_corrected(found - value, before, share)
        spread = (args.lag_spread * share * abs(final - before) + share * before_error + error) / (1 - share)
        return final, spread

    def next_window(begin_at, hold):
        """The first window from begin_at; with hold, REFT is moved to its lead at the window's start."""
        if hold:
            data = pause(max(begin_at - 0.5 * period, session.now + 0.1e-9))
            move_reference(data, expected_lead)
        data = pause(max(begin_at + 4.3 * period, session.now + 0.5 * period))
        found = window_after(ph0_edges(data), begin_at)
        while found is None:
            data = pause(session.now + period)
            found = window_after(ph0_edges(data), begin_at)
        return found

    def step_to(new_volts):
        """Control step at the next time point, booked with the estimate it leaves from and
        the lag it leaves."""
        if not args.window[0] <= new_volts <= args.window[1]:
            raise BenchError(f"band {band} needs {new_volts:.3f} V, outside the control window")
        at = session.now + 0.1e-9
        old = state["volts"]
        lag = (tau, amplitude)
        if emphasis and abs(new_volts - old) <= EMPHASIS_VOLTS:
            lag = emphasis
            beyond = 2 * new_volts - old
            hold = tau * math.log(2)
            session.alter("vvctrl", "pwl", [0.0, old, at, old, at + EDGE, beyond, at + EDGE + hold, beyond,
                                            at + 2 * EDGE + hold, new_volts])
            state["volts"] = new_volts
        else:
            set_control(new_volts, at)
        steps.append((at, estimate, uncertainty) + lag)
        return at, lag

    def gap_after(data, at_least):
        """First time from at_least clear of the select pulses, and the middle of the next pulse."""
        pulses = select_windows(data["time"], data[f"v({SELECT})"], half)
        width = pulses[-1, 1] - pulses[-1, 0]
        middle = pulses[-1].mean()
        while middle + width / 2 + 0.3e-9 < at_least:
            middle += T_REF
        if middle - width / 2 - 0.3e-9 < at_least:
            at_least = middle + width / 2 + 0.3e-9
            middle += T_REF
        return at_least, middle

    def inject():
        """Injection at beta 1/2 until the ring has settled in lock. Each pause falls a quarter
        cycle after a select pulse, so the last whole cycle read there ends before it."""
        data = session.read(TRACK)
        inject_at, middle = gap_after(data, session.now + 0.2e-9)
        for name in ("vinj1", "vinj0"):
            session.alter(name, "pwl", switch_wave(0, inject_at, vdd))
        places = []
        for pulse in range(1, args.max_cycles + 2):
            data = pause(middle + (pulse - 1) * T_REF + T_REF / 4)
            found, _ = placements(data, half, after=middle + (pulse - 1.5) * T_REF)
            places.append(float(found[0]))
            if pulse < 2:
                continue
            cycles = pulse - 1
            begin = middle + (cycles - 1.5) * T_REF
            window = window_after(ph0_edges(data), begin)
            cycle_offset = (window[0] / F_RING - 1) * 100 if window else float("nan")
            lead_now = leads(data, half, after=begin)[0]
            log(f"injected cycle {cycles}: REFT {places[-2] * 1e12:+.2f} ps from the select middle, then "
                f"{places[-1] * 1e12:+.2f}, {lead_now * 1e12:+.2f} ps from R7, {cycle_offset:+.5f} %")
            if (cycles >= args.cycles and abs(cycle_offset) <= args.converged_pct
                    and abs(places[-1] - places[-2]) <= args.converged_ps * 1e-12):
                break
        return begin, places[-2], lead_now, cycles, session.read(SAVE)

    # free-running servo, then the residue over two consecutive raw windows that the control
    # steps' lag has left within settled, with REFT at its expected lead
    residue_windows = []
    while windows < args.servo_windows and len(residue_windows) < 2:
        offset = estimate - target
        need = max(goal / 2, 0.1 * abs(offset))
        hold = abs(offset) < NEAR * target
        begin_at = last
        if abs(offset) > goal and uncertainty <= need:
            # step with the sample's own secant where it has one
            residue_windows = []
            points.append((state["volts"], estimate))
            new_volts = next_volts(points, target, gain * estimate / F_RING)
            change = abs(target - estimate)
            gain_error = args.gain_spread / 3 if len(points) > 1 else args.gain_spread
            at, (step_tau, step_amplitude) = step_to(new_volts)

            # first window late enough that the lag model leaves a tenth of the expected miss, and
            # late enough for the residue where that costs less than a window more
            need = max(goal / 2, 0.1 * gain_error * change)
            share = min(0.5, need / (args.lag_spread * change + uncertainty + need))
            delay = lag_delay(share, step_tau, step_amplitude)
            residue_share = min(0.5, settled / ((1 + args.lag_spread) * max(change, 1.0)))
            residue_delay = lag_delay(residue_share, step_tau, step_amplitude)
            if residue_delay <= delay + 4 * period:
                delay = max(delay, residue_delay)
            begin_at = at + delay
            hold = gain_error * change < NEAR * target
        elif abs(offset) <= goal:
            # after a step, wait out the lag; the start's decay is read window by window
            hold = True
            _, _, bound = lag_terms(last, estimate)
            if steps and bound > settled:
                begin_at = last + steps[-1][3] * math.log(bound / settled)
        frequency_now, begin, end = next_window(begin_at, hold)
        windows += 1
        if steps:
            estimate, uncertainty = settled_estimate(frequency_now, begin)
        else:
            estimate, uncertainty, start = start_update(frequency_now, begin)
            previous = (frequency_now, begin)
        _, _, bound = lag_terms(begin, estimate)
        if residue_windows and begin - residue_windows[-1][2] > 0.5 * period:
            residue_windows = []
        if abs(frequency_now - target) <= goal and bound <= settled:
            residue_windows.append((frequency_now, begin, end))
        else:
            residue_windows = []
        last = end
        log(f"{state['volts']:.5f} V, window {begin * 1e9:.2f} to {end * 1e9:.2f} ns: "
            f"{frequency_now / 1e6:.4f} MHz, {estimate / 1e6:.4f} +- {uncertainty / 1e6:.4f} settled")

    data = session.read(TRACK)
    if len(residue_windows) >= 2:
        (fa, a0, _), (fb, _, _) = residue_windows[-2:]
        found = 2 / (1 / fa + 1 / fb)
        spread = abs(fa - fb) / found * 100
    else:
        log(f"the servo did not reach {args.goal_pct} % in {args.servo_windows} windows")
        a0 = data["time"][-1] - T_REF
        found, spread = estimate, float("nan")
    residue = (found - target) / target * 100
    places, _ = placements(data, half, after=a0)
    held_place = float(np.mean(places))
    held_lead = float(np.mean(leads(data, half, after=a0)))
    log(f"residue {residue:+.5f} %, spread {spread:.5f} %, REFT held {held_place * 1e12:+.1f} ps from "
        f"the select middle, {held_lead * 1e12:+.1f} ps from R7")

    move_reference(data, expected_lead)
    read_start, lock_point, lock_lead, cycles, data = inject()
    cpu = session.close()

    moved = lock_point - held_place
    print(f"f_residue_pct = {residue:.6g}")
    print(f"f_spread_pct = {spread:.6g}")
    print(f"vctrl_v = {state['volts']:.6g}")
    print(f"band = {band}")
    print(f"servo_steps = {len(steps)}")
    print(f"servo_windows = {windows}")
    print(f"inject_cycles = {cycles}")
    print(f"lock_lead_ps = {lock_lead * 1e12:.6g}")
    print(f"lock_point_ps = {lock_point * 1e12:.6g}")
    print(f"lock_point_moved_ps = {moved * 1e12:.6g}")

    t = data["time"]
    edges = [measure.crossings(t, data[name], half) for name in PHASES]
    found = measure.phase_spacings(edges, read_start, 4)
    errors = found["errors"]
    for k in range(8):
        pair = f"{k}{(k + 1) % 8}"
        print(f"spacing_{pair}_ps = {found['spacings'][:, k].mean() * 1e12:.6g}")
        print(f"spacing_error_{pair}_ps = {errors[:, k][np.argmax(np.abs(errors[:, k]))] * 1e12:.6g}")
    print(f"period_ps = {found['period'] * 1e12:.6g}")
    lock_offset = (T_REF / 4 / found["period"] - 1) * 100
    print(f"lock_offset_pct = {lock_offset:.6g}")

    # where the reference edge falls in the mux select pulse, negative outside it
    pulses = select_windows(t, data[f"v({MUX_SELECT})"], half)
    reft = measure.crossings(t, data[f"v({REFT})"], half)
    reft = reft[(reft >= read_start) & (reft <= read_start + T_REF)]
    rise_margin, fall_margin = [], []
    if len(pulses):
        for edge in reft:
            nearest = pulses[np.argmin(np.abs(pulses.mean(axis=1) - edge))]
            rise_margin.append(edge - nearest[0])
            fall_margin.append(nearest[1] - edge)
    if rise_margin:
        print(f"sel_rise_margin_ps = {min(rise_margin) * 1e12:.6g}")
        print(f"sel_fall_margin_ps = {min(fall_margin) * 1e12:.6g}")
    spacing_error = float(np.abs(errors).max())
    print(f"spacing_error_ps = {spacing_error * 1e12:.6g}")
    print(f"cpu_s = {cpu:.4g}")

    # checks
    if abs(residue) > args.residue_pct:
        raise BenchError(f"the ring is {residue:.4f} % from its target, more than {args.residue_pct} %")
    if spread > args.residue_pct:
        raise BenchError(f"the ring's frequency still moves by {spread:.4f} % within its window")
    if abs(lock_offset) > args.lock_pct:
        raise BenchError(f"the injected ring's mean frequency is {lock_offset:.4f} % from 625 MHz "
                         "in the read cycle, so it has not settled in lock")
    if abs(moved) > args.moved_ps * 1e-12:
        raise BenchError(f"REFT settled {moved * 1e12:+.0f} ps from where the servo held it")
    if not rise_margin:
        raise BenchError("no REFT edge or mux select pulse in the read cycle")
    if min(min(rise_margin), min(fall_margin)) < 0:
        raise BenchError("a reference edge falls outside the mux select pulse, so injection did not act")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
