#!/usr/bin/env python3
"""Phases bench: spacing of the eight output phases, ring servoed to 625 MHz, then realigned at beta 1/2."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402
from measure import MeasureError  # noqa: E402
from loop import BenchError, load, run_ngspice  # noqa: E402

CORE = ROOT / "netlist" / "trellis_core.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
F_RING = 4 * F_REF
EDGE = 100e-12
CONTROL_OHMS = 1e3

# starting band, control voltage near 625 MHz and oscillator gain in MHz/V, from nominal runs
START = {"tt": (1, 0.7376, 300), "ss_hot": (2, 1.0089, 200), "ff_cold": (0, 0.6969, 550)}

SELECT = "x1.sel"
MUX_SELECT = "x1.xring.s0"
REFT = "x1.reft"
PHASES = [f"v(ph{k})" for k in range(8)]
DRIVEN = {"vdd", "vctrl", "0"}


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="starting band, 0 to 7")
    parser.add_argument("--vctrl", type=float, help="starting control voltage")
    parser.add_argument("--gain", type=float, help="oscillator gain of the servo's first step, MHz/V")
    parser.add_argument("--servo-runs", type=int, default=5, help="free-running runs the servo may use")
    parser.add_argument("--window", type=float, nargs=2, default=(0.5, 1.2),
                        help="control window, V")
    parser.add_argument("--goal-pct", type=float, default=0.01, help="residue at which the servo stops")
    parser.add_argument("--residue-pct", type=float, default=0.02, help="largest residue of a valid run")
    parser.add_argument("--target-offset-pct", type=float, default=0.0,
                        help="servo the ring this far from 625 MHz instead, for known-answer runs")
    parser.add_argument("--probe-ns", type=float, default=13.6,
                        help="first run, from the ring's start to its snapshot")
    parser.add_argument("--kick-pct", type=float, default=1.0,
                        help="first run's frequency above the settled one, from the ring's start")
    parser.add_argument("--coarse-pct", type=float, default=1.0,
                        help="first run's residue above which a coarse servo runs before injection")
    parser.add_argument("--coarse-goal-pct", type=float, default=0.2,
                        help="residue at which the coarse servo stops")
    parser.add_argument("--coarse-runs", type=int, default=3, help="free-running runs of the coarse servo")
    parser.add_argument("--beta", type=float, default=0.5,
                        help="share of a phase error that one realignment removes at beta 1/2")
    parser.add_argument("--lock-cycles", type=int, default=4,
                        help="reference cycles of injection that find the reference's place in lock")
    parser.add_argument("--pull-in-pct", type=float, default=0.5,
                        help="largest offset of the first injection run's last cycle from 625 MHz")
    parser.add_argument("--tau-ns", type=float, default=9.0,
                        help="time constant of the ring's bias after a control step")
    parser.add_argument("--settle-min-ns", type=float, default=3.2)
    parser.add_argument("--settle-max-ns", type=float, default=45.0)
    parser.add_argument("--recentre-ps", type=float, default=20.0,
                        help="REFT this far from its place in lock is moved back")
    parser.add_argument("--moved-ps", type=float, default=30.0,
                        help="largest move of REFT in lock from where the servo held it")
    parser.add_argument("--passes", type=int, default=2, help="servo and injection passes")
    parser.add_argument("--measure-cycles", type=int, default=2,
                        help="reference cycles of the frequency window")
    parser.add_argument("--reset-release-ns", type=float, default=2.0)
    parser.add_argument("--cycles", type=int, default=4, help="reference cycles with injection")
    parser.add_argument("--late-cycles", type=int, default=8,
                        help="reference cycles with injection in a second pass")
    parser.add_argument("--read-cycles", type=int, default=1, help="last reference cycles read")
    parser.add_argument("--max-step-ps", type=float, default=16.0,
                        help="largest step of every run; the ring's frequency depends on it")
    parser.add_argument("--lock-pct", type=float, default=0.005,
                        help="largest offset of the injected ring's mean frequency from 625 MHz")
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


def control_source(name, level, vdd, switch_at=None):
    """Level 0 or 1 through the control resistor, toggled once at switch_at."""
    if switch_at is None:
        wave = f"dc {level * vdd:.6g}"
    else:
        after = 1 - level
        wave = (f"pwl(0 {level * vdd:.6g} {switch_at:.6e} {level * vdd:.6g} "
                f"{switch_at + EDGE:.6e} {after * vdd:.6g})")
    return (f"v{name} {name}_drv 0 {wave}\n"
            f"r{name} {name}_drv {name} {CONTROL_OHMS:g}")


def reference_source(high, rise, vdd, hold=0.2e-9):
    """Square wave with rising edges at rise + k T_REF, starting at the given level.

    It holds that level until its first edge of the other direction after `hold`, so a run
    from a snapshot starts without a step at REF_IN and moves the reference's phase once.
    """
    first = (rise + (T_REF / 2 if high else 0.0)) % T_REF
    while first < hold:
        first += T_REF
    start, other = (vdd, 0.0) if high else (0.0, vdd)
    return (f"vref ref_drv 0 pulse({start:.6g} {other:.6g} {first - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
            f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})")


def deck(setup, run):
    vdd = setup["vdd"]
    band = setup["band"]
    lines = [
        "* trellisclock phases",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {CORE}",
        "",
        f"vsup vdd 0 {vdd:.6g}",
        "",
        "* the pump runs into this stiff source and sets nothing",
        f"vvctrl vctrl 0 dc {run['vctrl']:.6g}",
        "",
        reference_source(run["high"], run["rise"], vdd),
        "rref ref_drv ref_in 50",
        "",
    ]

    # beta 1/2 is inj 0011
    injected, switch_at = run.get("inject", (0, None))
    lines += [control_source(name, level, vdd) for name, level in
              (("band2", band >> 2 & 1), ("band1", band >> 1 & 1), ("band0", band & 1),
               ("inj3", 0), ("inj2", 0), ("icp1", 0), ("icp0", 1), ("hold", 0), ("pd", 0))]
    lines += [control_source(name, injected, vdd, switch_at) for name in ("inj1", "inj0")]
    if run.get("snapshot"):
        lines.append(f"vrstb rstb_drv 0 dc {vdd:.6g}")
    else:
        release = setup["reset_release"]
        lines.append(f"vrstb rstb_drv 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:.6g})")
    lines += [f"rrstb rstb_drv rstb {CONTROL_OHMS:g}", ""]

    lines += [
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]

    if run.get("snapshot"):
        lines.append(f".include {run['snapshot']}")
    else:
        # a running ring's levels, which otherwise rests at its metastable point
        levels = (1, 0, 0, 0, 0, 1, 1, 1)
        lines.append(".ic " + " ".join(f"v(x1.r{k})={level * vdd:.6g}" for k, level in enumerate(levels)))
    lines.append("")

    step = setup["max_step"]
    save = run["save"]
    lines += [
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {step:.4e} {run['stop']:.6e} 0 {step:.4e}",
        f"wrdata {run['name']}.txt {' '.join(save)}",
    ]
    if run.get("keep"):
        lines += ["set filetype=binary", f"write {run['name']}.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snapshot(workdir, name, vdd):
    """Every node of the last point as .ic lines, bench-driven nodes left out."""
    values = offset.last_point(workdir / f"{name}.raw")
    (workdir / f"{name}.raw").unlink()
    lines = []
    for key, value in values.items():
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        node = key[2:-1]
        if "#" in node or node in DRIVEN or node.endswith("_drv"):
            continue
        if not -0.5 * vdd < value < 1.5 * vdd:
            raise BenchError(f"{name}: node {node} ends at {value:g} V")
        lines.append(f".ic v({node})={value:.9g}")
    if not any(line.startswith(".ic v(ph0)") for line in lines):
        raise BenchError(f"{name}: the snapshot has no node ph0")
    path = workdir / f"{name}.ic"
    path.write_text("\n".join(lines) + "\n")
    return path, values


def simulate(setup, workdir, run):
    cpu = run_ngspice(workdir, run["name"], deck(setup, run))
    data = load(workdir, f"{run['name']}.txt", run["save"], run["stop"])
    setup["cpu"] += cpu
    return data, cpu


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


def placement(data, level):
    """REFT's rise less the middle of the last whole select pulse, and that pulse's fall."""
    t = data["time"]
    windows = select_windows(t, data[f"v({SELECT})"], level)
    reft = measure.crossings(t, data[f"v({REFT})"], level)
    if not len(windows):
        raise BenchError("no whole select pulse in the run")
    if not len(reft):
        raise BenchError("no REFT edge in the run")
    rise, fall = windows[-1]
    middle = (rise + fall) / 2
    nearest = reft[np.argmin(np.abs(reft - middle))]
    return (nearest - middle + T_REF / 2) % T_REF - T_REF / 2, fall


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
    band, volts, gain = START.get(args.corner, (None, None, None))
    band = args.band if args.band is not None else band
    volts = args.vctrl if args.vctrl is not None else volts
    gain = args.gain if args.gain is not None else gain
    if band is None or volts is None or gain is None:
        raise BenchError(f"no starting point at {args.corner}; give --band, --vctrl and --gain")
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is outside 0 to 7")
    if args.read_cycles < 1 or args.read_cycles >= min(args.cycles, args.late_cycles):
        raise BenchError("--read-cycles must lie between 1 and --cycles less one")
    if args.servo_runs < 1:
        raise BenchError("--servo-runs must be 1 or more")

    # one step in every run, because the ring's simulated frequency moves 0.075 % between
    # 32 and 16 ps steps and a servo at one step does not hold at another
    setup = dict(header=header, netlist=netlist, vdd=vdd, band=band, cpu=0.0,
                 max_step=args.max_step_ps * 1e-12, reset_release=args.reset_release_ns * 1e-9)
    half = vdd / 2
    target = F_RING * (1 + args.target_offset_pct / 100)
    gain *= 1e6
    save = PHASES + [f"v({SELECT})", f"v({REFT})", "v(ref_in)"]

    def report(run, found, offset, used):
        print(f"{run['name']}: band {setup['band']} at {run['vctrl']:.5f} V, {found / 1e6:.4f} MHz "
              f"({(found - target) / target * 100:+.4f} %), REFT {offset * 1e12:+.0f} ps from the "
              f"select pulse's middle, {run['stop'] * 1e9:.1f} ns, {used:.1f} s", file=sys.stderr)

    def follow(run, values, **changes):
        """The next run from this one's snapshot, the reference's rise moved by `shift`."""
        shift = changes.pop("shift", 0.0)
        rise = (run["rise"] - run["stop"] + shift) % T_REF
        return dict(dict(vctrl=run["vctrl"], high=values["v(ref_in)"] > half, rise=rise, save=save,
                         keep=True, snapshot=run["snap"]), **changes)

    def execute(run, cycles):
        data, used = simulate(setup, workdir, run)
        found, each = frequency(data, half, run["stop"], cycles)
        offset, sel_fall = placement(data, half)
        run["snap"], values = snapshot(workdir, run["name"], vdd)
        report(run, found, offset, used)
        return data, found, each, offset, sel_fall, values

    # kicked ring with the reference anywhere, for the select pulse's place and a first frequency
    rise = 1e-9
    run = dict(name="free0", vctrl=volts, high=False, rise=rise, stop=align_stop(rise, args.probe_ns * 1e-9),
               save=save, keep=True)
    data, found, each, offset, sel_fall, values = execute(run, 1)
    found /= 1 + args.kick_pct / 100

    # coarse servo with REFT in the middle of the select pulse, for a ring that mismatch has
    # moved far from 625 MHz, so that injection finds REFT's place near the servoed ring
    points = []
    for count in range(args.coarse_runs):
        if abs(found - target) / target * 100 <= (args.coarse_pct if count == 0 else args.coarse_goal_pct):
            break
        if points:
            volts = next_volts(points, target, gain)
        else:
            volts += (target - found) / gain
        if not args.window[0] <= volts <= args.window[1]:
            raise BenchError(f"band {band} needs {volts:.3f} V, outside the control window")
        step_pct = abs(volts - run["vctrl"]) * gain / target * 100
        settle = args.tau_ns * 1e-9 * math.log(max(step_pct / (args.coarse_goal_pct / 2), 1.0))
        settle = min(max(settle, args.settle_min_ns * 1e-9), args.settle_max_ns * 1e-9)
        run = follow(run, values, name=f"coarse{count}", vctrl=volts, shift=-offset)
        run["stop"] = align_stop(run["rise"], settle + args.measure_cycles * T_REF)
        data, found, each, offset, sel_fall, values = execute(run, args.measure_cycles)
        points.append((volts, found))

    # injection at beta 1/2 while the ring's bias settles, for REFT's place in lock; a ring
    # that does not pull in is measured free and stepped once
    for attempt in range(2):
        inject_at = (sel_fall - run["stop"] + T_REF / 2) % T_REF
        run = follow(run, values, name=f"lock{attempt}", vctrl=volts, shift=-offset, inject=(0, inject_at))
        run["stop"] = align_stop(run["rise"], inject_at + args.lock_cycles * T_REF)
        data, found, each, offset, sel_fall, values = execute(run, 1)
        if abs(found - F_RING) / F_RING * 100 <= args.pull_in_pct or attempt:
            break
        run = follow(run, values, name="unlocked", inject=(1, EDGE))
        run["stop"] = align_stop(run["rise"], args.settle_min_ns * 1e-9 + args.measure_cycles * T_REF)
        data, found, each, offset, sel_fall, values = execute(run, args.measure_cycles)
        volts += (target - found) / gain
        if not args.window[0] <= volts <= args.window[1]:
            raise BenchError(f"band {band} needs {volts:.3f} V, outside the control window")
    if abs(found - F_RING) / F_RING * 100 > args.pull_in_pct:
        raise BenchError(f"the ring at {volts:.4f} V did not lock at beta 1/2 in {args.lock_cycles} "
                         f"reference cycles: {found / 1e6:.4f} MHz in the last")

    # servo with injection off and REFT where injection held it, then injection from the
    # servoed ring. REFT's rise pulls the free ring by about 0.0005 % a picosecond near the
    # select pulse's middle, so the free ring is read with the reference where it will sit in
    # lock. Where REFT settled elsewhere, or had not settled, a second pass servoes again
    # with REFT where the first injection run left it and injects for longer.
    runs = 1
    for passes in range(1, args.passes + 1):
        lock_point = offset
        points, residue, spread = [], None, None
        run = follow(run, values, name=f"free{runs}", inject=(1, EDGE))
        run["stop"] = align_stop(run["rise"], args.settle_min_ns * 1e-9 + args.measure_cycles * T_REF)
        for count in range(1, args.servo_runs + 1):
            data, found, each, offset, sel_fall, values = execute(run, args.measure_cycles)
            runs += 1
            spread = (max(each) - min(each)) / found * 100
            residue = (found - target) / target * 100
            points.append((run["vctrl"], found))
            if count == 1:
                # injection holds a fast ring with REFT late, by the frequency error over beta
                lock_point -= (found - target) / F_RING * T_REF / args.beta
            if abs(residue) <= args.goal_pct or count == args.servo_runs:
                break

            volts = next_volts(points, target, gain)
            if not args.window[0] <= volts <= args.window[1]:
                raise BenchError(f"band {band} needs {volts:.3f} V, outside the control window")
            step_pct = abs(volts - run["vctrl"]) * gain / target * 100
            settle = args.tau_ns * 1e-9 * math.log(max(step_pct / (args.goal_pct / 4), 1.0))
            settle = min(max(settle, args.settle_min_ns * 1e-9), args.settle_max_ns * 1e-9)
            shift = lock_point - offset if abs(lock_point - offset) > args.recentre_ps * 1e-12 else 0.0
            run = follow(run, values, name=f"free{runs}", vctrl=volts, shift=shift)
            run["stop"] = align_stop(run["rise"], settle + args.measure_cycles * T_REF)

        shift = lock_point - offset if abs(lock_point - offset) > args.recentre_ps * 1e-12 else 0.0
        inject_at = (sel_fall - run["stop"] + T_REF / 2) % T_REF
        cycles = args.cycles if passes == 1 else args.late_cycles
        read_start = inject_at + (cycles - args.read_cycles) * T_REF
        run = follow(run, values, name=f"inject{passes}", shift=shift, inject=(0, inject_at),
                     save=save + [f"v({MUX_SELECT})"])
        run["stop"] = align_stop(run["rise"], read_start + args.read_cycles * T_REF + 1.2 / F_RING)
        data, found, each, offset, sel_fall, values = execute(run, 1)
        moved = offset - lock_point
        if abs(moved) <= args.moved_ps * 1e-12 and abs(found - F_RING) / F_RING * 100 <= args.lock_pct:
            break

    print(f"f_residue_pct = {residue:.6g}")
    print(f"f_spread_pct = {spread:.6g}")
    print(f"vctrl_v = {points[-1][0]:.6g}")
    print(f"band = {band}")
    print(f"servo_runs = {runs - 1}")
    print(f"passes = {passes}")
    print(f"lock_point_ps = {lock_point * 1e12:.6g}")
    print(f"lock_point_moved_ps = {moved * 1e12:.6g}")

    t = data["time"]
    edges = [measure.crossings(t, data[name], half) for name in PHASES]
    found = measure.phase_spacings(edges, read_start, 4 * args.read_cycles)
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
    reft = reft[(reft >= read_start) & (reft <= run["stop"])]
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
    print(f"cpu_s = {setup['cpu']:.4g}")

    # checks
    if abs(residue) > args.residue_pct:
        raise BenchError(f"the ring is {residue:.4f} % from its target, more than {args.residue_pct} %")
    if spread > args.residue_pct:
        raise BenchError(f"the ring's frequency still moves by {spread:.4f} % within its window")
    if abs(lock_offset) > args.lock_pct:
        raise BenchError(f"the injected ring's mean frequency is {lock_offset:.4f} % from 625 MHz "
                         "in the read cycles, so it has not settled in lock")
    if abs(moved) > args.moved_ps * 1e-12:
        raise BenchError(f"REFT settled {moved * 1e12:+.0f} ps from where the servo held it, "
                         f"after {passes} passes")
    if not rise_margin:
        raise BenchError("no REFT edge or mux select pulse in the read cycles")
    if min(min(rise_margin), min(fall_margin)) < 0:
        raise BenchError("a reference edge falls outside the mux select pulse, so injection did not act")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
