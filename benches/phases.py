#!/usr/bin/env python3
"""Phases bench: spacing of the eight output phases, ring servoed to 625 MHz, then realigned at beta 1/2."""

import argparse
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
from measure import MeasureError  # noqa: E402
from loop import BenchError, load, run_ngspice  # noqa: E402

CORE = ROOT / "netlist" / "trellis_core.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
F_RING = 4 * F_REF
EDGE = 100e-12
CONTROL_OHMS = 1e3

# starting band, control voltage near 625 MHz and oscillator gain in MHz/V, from nominal runs
START = {"tt": (1, 0.7281, 281), "ss_hot": (1, 1.0477, 125), "ff_cold": (0, 0.9222, 435)}

SELECT = "x1.sel"
MUX_SELECT = "x1.xring.s0"
REFP = "x1.reft"


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="starting band, 0 to 7")
    parser.add_argument("--vctrl", type=float, help="starting control voltage")
    parser.add_argument("--gain", type=float, help="oscillator gain of the servo's first step, MHz/V")
    parser.add_argument("--servo-runs", type=int, default=5, help="free-running runs the servo may use")
    parser.add_argument("--band-moves", type=int, default=2)
    parser.add_argument("--window", type=float, nargs=2, default=(0.5, 1.2),
                        help="control window, V")
    parser.add_argument("--goal-pct", type=float, default=0.01, help="residue at which the servo stops")
    parser.add_argument("--residue-pct", type=float, default=0.02, help="largest residue of a valid run")
    parser.add_argument("--target-offset-pct", type=float, default=0.0,
                        help="servo the ring this far from 625 MHz instead, for known-answer runs")
    parser.add_argument("--settle-ns", type=float, default=56.0,
                        help="ring start to its settled frequency; the ring's bias settles slowly")
    parser.add_argument("--measure-cycles", type=int, default=4,
                        help="reference cycles of the frequency window")
    parser.add_argument("--inject-ns", type=float, default=20.0,
                        help="injection starts at the first select pulse after this")
    parser.add_argument("--replay-ps", type=float, default=25.0,
                        help="largest PH0 difference of the free run and the injection run before "
                             "injection; the reference's own coupling gives a few ps")
    parser.add_argument("--reset-release-ns", type=float, default=2.0)
    parser.add_argument("--cycles", type=int, default=16, help="reference cycles with injection")
    parser.add_argument("--read-cycles", type=int, default=8, help="last reference cycles read")
    parser.add_argument("--max-step-ps", type=float, default=32.0, help="50 steps a cycle")
    parser.add_argument("--edge-step-ps", type=float, default=4.0, help="step where edges are read")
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


def control_source(name, value, vdd, switch_at=None):
    if switch_at is None or not value:
        wave = f"dc {value * vdd:.6g}"
    else:
        wave = f"pwl(0 0 {switch_at:.6e} 0 {switch_at + EDGE:.6e} {vdd:.6g})"
    return (f"v{name} {name}_drv 0 {wave}\n"
            f"r{name} {name}_drv {name} {CONTROL_OHMS:g}")


def deck(setup, vctrl, stop, save, output, inject_at=None, ref_delay=None, fine=None):
    """Without ref_delay REF_IN stays low."""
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
    ]

    # the pump runs into this stiff source and sets nothing
    lines += [f"vvctrl vctrl 0 dc {vctrl:.6g}", ""]

    if ref_delay is None:
        lines.append("vref ref_drv 0 dc 0")
    else:
        lines.append(f"vref ref_drv 0 pulse(0 {vdd:.6g} {ref_delay:.6e} {EDGE:g} {EDGE:g} "
                     f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})")
    lines += ["rref ref_drv ref_in 50", ""]

    if fine:
        begin, end = fine
        step = setup["edge_step"]
        pulses = int((end - begin) / (2 * step)) + 1
        lines += [
            "* its corners are breakpoints, which hold the step to the edge window's grid",
            f"vgrid grid 0 pulse(0 1 {begin:.6e} {step:.4e} {step:.4e} 0 {2 * step:.4e} {pulses})",
            "rgrid grid 0 1k",
            "",
        ]

    # beta 1/2 is inj 0011
    inject = int(inject_at is not None)
    controls = [("band2", band >> 2 & 1), ("band1", band >> 1 & 1), ("band0", band & 1),
                ("inj3", 0), ("inj2", 0), ("inj1", inject), ("inj0", inject),
                ("icp1", 0), ("icp0", 1), ("hold", 0), ("pd", 0)]
    lines += [control_source(name, value, vdd, inject_at if name.startswith("inj") else None)
              for name, value in controls]
    release = setup["reset_release"]
    lines += [f"vrstb rstb_drv 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:.6g})",
              f"rrstb rstb_drv rstb {CONTROL_OHMS:g}", ""]

    lines += [
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]

    # starting snapshot of a running ring, which otherwise rests at its metastable point
    levels = (1, 0, 0, 0, 0, 1, 1, 1)
    lines.append(".ic " + " ".join(f"v(x1.r{k})={level * vdd:.6g}" for k, level in enumerate(levels)))
    lines.append("")

    step = setup["max_step"]
    lines += [
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(save)}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {output} {' '.join(save)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# servo

def free_run(setup, workdir, name, volts, cycles, ref_delay, save):
    """Mean ring frequency over whole reference cycles after the settling, injection off.

    Returns the frequency, the frequency of each half of the window, and the data.
    """
    periods = 4 * cycles
    begin = setup["settle"]
    stop = begin + cycles * T_REF + 2.5 / F_RING
    cpu = run_ngspice(workdir, name, deck(setup, volts, stop, save, f"{name}.txt",
                                          ref_delay=ref_delay))
    data = load(workdir, f"{name}.txt", save, stop)
    ph0 = measure.crossings(data["time"], data["v(ph0)"], setup["vdd"] / 2)

    # whole reference cycles where the ring is near 625 MHz, so the reference's ripple averages out
    first = int(np.searchsorted(ph0, begin))
    count = min(periods, len(ph0) - 1 - first)
    if count < 4:
        raise BenchError(f"{name}: PH0 has {len(ph0) - first} edges after {begin:.4e} s, "
                         "at least 5 are needed")
    half = count // 2

    def frequency(start, length):
        return length / (ph0[start + length] - ph0[start])

    halves = (frequency(first, half), frequency(first + half, half))
    return frequency(first, count), halves, data, cpu


def next_volts(points, target, gain):
    """Newton step with the given gain from one (volts, hertz) point, secant from two."""
    if len(points) == 1:
        (volts, frequency), = points
        return volts + (target - frequency) / gain
    (v1, f1), (v2, f2) = points[-2:]
    if f2 == f1:
        raise BenchError(f"the ring runs at {f1 / 1e6:.4f} MHz at {v1:.4f} and {v2:.4f} V")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)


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
    if args.read_cycles < 1 or args.read_cycles >= args.cycles:
        raise BenchError("--read-cycles must lie between 1 and --cycles less one")

    setup = dict(header=header, netlist=netlist, vdd=vdd, band=band,
                 max_step=args.max_step_ps * 1e-12, edge_step=args.edge_step_ps * 1e-12,
                 reset_release=args.reset_release_ns * 1e-9, settle=args.settle_ns * 1e-9)
    half = vdd / 2
    target = F_RING * (1 + args.target_offset_pct / 100)
    phases = [f"v(ph{k})" for k in range(8)]
    save = phases + [f"v({SELECT})", f"v({REFP})"]
    # any phase will do in the free runs; the injection run moves it
    free_ref_delay = 1e-9
    cpu = 0.0

    # servo with injection off, count-bounded
    points, moves, residue, data, halves = [], 0, None, None, None
    for run in range(args.servo_runs):
        found, halves, data, used = free_run(setup, workdir, f"free{run}", volts,
                                             args.measure_cycles, free_ref_delay, save)
        cpu += used
        points.append((volts, found))
        print(f"band {band} at {volts:.5f} V: {found / 1e6:.4f} MHz, {used:.1f} s", file=sys.stderr)
        residue = (found - target) / target * 100
        if abs(residue) <= args.goal_pct or run == args.servo_runs - 1:
            break
        volts = next_volts(points, target, gain * 1e6)
        if not args.window[0] <= volts <= args.window[1]:
            if moves >= args.band_moves:
                raise BenchError(f"band {band} needs {volts:.3f} V, outside the control window, "
                                 f"after {moves} band moves")
            band += 1 if volts > args.window[1] else -1
            if not 0 <= band <= 7:
                raise BenchError("no band reaches the target frequency inside the control window")
            setup["band"] = band
            volts = sum(args.window) / 2
            points, moves = [], moves + 1
    servoed, f_servo = points[-1]
    drift = (halves[1] - halves[0]) / f_servo * 100
    print(f"f_residue_pct = {residue:.6g}")
    print(f"f_offset_pct = {(f_servo - F_RING) / F_RING * 100:.6g}")
    print(f"f_drift_pct = {drift:.6g}")
    print(f"vctrl_v = {servoed:.6g}")
    print(f"band = {band}")

    t = data["time"]
    edges = [measure.crossings(t, data[name], half) for name in phases]
    free_ph0 = edges[0]
    free = measure.phase_spacings(edges, setup["settle"], 4 * args.measure_cycles)
    print(f"free_spacing_error_ps = {np.abs(free['errors']).max() * 1e12:.6g}")

    # first injected edge at REFP in the middle of a select pulse of the free run
    windows = select_windows(t, data[f"v({SELECT})"], half)
    later = np.flatnonzero(windows[:, 0] >= args.inject_ns * 1e-9)
    if not len(later) or later[0] == 0:
        raise BenchError(f"no select pulse after {args.inject_ns} ns in the free run")
    pick = later[0]
    centre = windows[pick].mean()
    inject_at = (windows[pick - 1][1] + windows[pick][0]) / 2
    refp = measure.crossings(t, data[f"v({REFP})"], half)
    if not len(refp):
        raise BenchError("no REFP edge in the free run")
    source_to_refp = refp[0] - free_ref_delay - round((refp[0] - free_ref_delay) / T_REF) * T_REF
    ref_delay = (centre - source_to_refp) % T_REF
    read_start = centre + (args.cycles - args.read_cycles) * T_REF
    stop = centre + args.cycles * T_REF + 1.5 / F_RING
    print(f"select pulse {(windows[pick][1] - windows[pick][0]) * 1e12:.1f} ps wide, "
          f"REF_IN to REFP {source_to_refp * 1e12:.1f} ps, reference delay {ref_delay * 1e9:.4f} ns, "
          f"injection from {inject_at * 1e9:.3f} ns", file=sys.stderr)

    # injection at beta 1/2
    save = phases + [f"v({MUX_SELECT})", f"v({REFP})"]
    text = deck(setup, servoed, stop, save, "inject.txt", inject_at=inject_at,
                ref_delay=ref_delay, fine=(read_start - 1 / F_RING, stop))
    used = run_ngspice(workdir, "inject", text)
    print(f"injection run {used:.1f} s", file=sys.stderr)
    cpu += used
    data = load(workdir, "inject.txt", save, stop)
    t = data["time"]
    edges = [measure.crossings(t, data[name], half) for name in phases]
    found = measure.phase_spacings(edges, read_start, 4 * args.read_cycles)
    errors = found["errors"]
    for k in range(8):
        pair = f"{k}{(k + 1) % 8}"
        print(f"spacing_{pair}_ps = {found['spacings'][:, k].mean() * 1e12:.6g}")
        print(f"spacing_error_{pair}_ps = {errors[:, k][np.argmax(np.abs(errors[:, k]))] * 1e12:.6g}")
    print(f"period_ps = {found['period'] * 1e12:.6g}")

    # the run must replay the free run until injection starts, mismatch draw included
    before = edges[0][edges[0] < inject_at]
    count = min(len(before), len(free_ph0))
    replay = float(np.abs(before[:count] - free_ph0[:count]).max()) if count else np.inf
    if count:
        print(f"replay_error_ps = {replay * 1e12:.6g}")

    # where the reference edge falls in the mux select pulse, negative outside it
    pulses = select_windows(t, data[f"v({MUX_SELECT})"], half)
    refp = measure.crossings(t, data[f"v({REFP})"], half)
    refp = refp[(refp >= read_start) & (refp <= stop)]
    rise_margin, fall_margin = [], []
    if len(pulses):
        for edge in refp:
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
    if abs(drift) > args.residue_pct:
        raise BenchError(f"the ring's frequency still moves by {drift:.4f} % within its window; "
                         "raise --settle-ns")
    if replay > args.replay_ps * 1e-12:
        raise BenchError(f"PH0 before injection is {replay * 1e12:.1f} ps off the free run's, "
                         "so the reference was not placed on this ring")
    if not rise_margin:
        raise BenchError("no REFP edge or mux select pulse in the read cycles")
    if min(min(rise_margin), min(fall_margin)) < 0:
        raise BenchError("a reference edge falls outside the mux select pulse, so injection did not act")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
