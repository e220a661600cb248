#!/usr/bin/env python3
"""Offset bench: the detector's null and the persistent step of one realignment at the null."""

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
import offset  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = ("refbuf", "pfd", "cp", "lpf", "bias", "ring", "phbuf", "div", "lockdet", "vcmon", "refmon")

F_REF = 156.25e6
T_REF = 1 / F_REF
F_RING = 625e6
EDGE = 100e-12
CONTROL_OHMS = 1e3
WINDOW = (0.5, 1.2)
NOMINAL_GAIN = 450e6
BETA = {"0001": 0.25, "0011": 0.5, "0111": 0.75, "1111": 1.0}

# starting band and control voltage at each corner, near where this bench's search ended on the
# current ring; the search moves from here
PRESET = {"tt": (1, 0.740), "ss_hot": (2, 1.020), "ff_cold": (0, 0.690)}

RING_NODES = [f"x1.r{k}" for k in range(8)]
SELECT_NODES = [f"x1.xring.s{k}" for k in range(4)]

FIGURES = ("static_phase_error_ps", "neutral_offset_ps", "neutral_event_step_ps", "beta_eff_1",
           "beta_eff_2", "beta_eff_3", "beta_eff_4", "null_step_ps", "null_event_misalignment_ps",
           "net_charge_fc", "null_cycle_misalignment_ps", "null_after_r7_ps", "pump_current_ua",
           "null_line_rms_fc", "repeat_charge_fc", "sel_rise_margin_ps", "sel_fall_margin_ps",
           "reft_minus_r7_ps", "ref_tap_delay_ps", "vctrl625_v", "band", "f_residue_ppm", "cpu_s")


class BenchError(Exception):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="starting band, 0 to 7")
    parser.add_argument("--vctrl", type=float, help="starting control voltage")
    parser.add_argument("--netlist-dir", help="folder of the block netlists and trellis_core.spice, "
                        "outside signoff")
    parser.add_argument("--all-codes", action="store_true",
                        help="gain at every code under mismatch too")
    parser.add_argument("--misalignment-ps", type=float, default=30.0,
                        help="reference offset from the null for the gain runs")
    parser.add_argument("--residue-ppm", type=float, default=1000.0,
                        help="largest frequency residue of the 625 MHz search")
    parser.add_argument("--settle-ns", type=float, default=18.0, help="first run from the kick")
    parser.add_argument("--probe-ns", type=float, default=14.0, help="second search point")
    parser.add_argument("--round-trips", type=float, default=1.0,
                        help="ring periods after the select closes before edges are read")
    parser.add_argument("--probe-spread-ps", type=float, default=150.0,
                        help="delay between the second point's two cycles")
    parser.add_argument("--null-spacing-ps", type=float, default=20.0,
                        help="delay step of the null's three points")
    parser.add_argument("--null-attempts", type=int, default=3,
                        help="runs of the null's three points at most")
    parser.add_argument("--fine-step-ps", type=float, default=8.0,
                        help="time step around the pump's events and the select windows")
    parser.add_argument("--seed", type=int, help="mismatch sample outside signoff")
    parser.add_argument("--dir", help="work folder outside signoff")
    return parser.parse_args()


# netlist

def subckt_names(text):
    return {match.group(1).lower() for match in
            re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def core_cells(text):
    """Subcircuits that trellis_core instantiates."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    return {line.split()[-1].lower() for line in joined.splitlines()
            if line.strip().lower().startswith("x") and "=" not in line}


def drop_subckt(text, name):
    pattern = re.compile(rf"^[ \t]*\.subckt[ \t]+{name}\b.*?^[ \t]*\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return pattern.sub("", text)


def build_inputs(args, workdir):
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        source = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        core = ROOT / "netlist" / "trellis_core.spice"
    else:
        sys.path.insert(0, str(ROOT / "sizing"))
        import kit
        if args.corner not in kit.CORNERS:
            raise BenchError(f"unknown corner {args.corner}")
        header = workdir / "header.spice"
        if args.seed is None:
            header.write_text(kit.header(args.corner))
        else:
            # the sign-off tool's form of a mismatch sample, for runs outside it
            corner = kit.CORNERS[args.corner]
            header.write_text(f".lib {kit.combined() / 'sky130.lib.spice'} {corner['process']}_mm\n"
                              f".option seed={args.seed}\n.temp {corner['temp']}\n"
                              f".param vdd={corner['vdd']}\n")
        vdd = kit.CORNERS[args.corner]["vdd"]
        folder = Path(args.netlist_dir) if args.netlist_dir else ROOT / "netlist"
        # every block in the folder, since the core may hold more than these
        paths = sorted(path for path in folder.glob("*.spice") if path.stem != "trellis_core")
        source = "\n".join(path.read_text() for path in paths)
        core = folder / "trellis_core.spice"
    if not core.exists():
        raise BenchError(f"{core} is missing")

    # one copy for every run, since the blocks may change while the bench runs
    frozen = workdir / "trellis_core.spice"
    frozen.write_text(core.read_text())
    text = drop_subckt(source, "trellis_core")
    wanted = set(CELLS) | core_cells(frozen.read_text())
    missing = sorted(cell for cell in wanted if cell not in subckt_names(text))
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}")
    netlist = workdir / "netlist.spice"
    netlist.write_text(text)
    return header, vdd, netlist, frozen


# deck

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def reference_wave(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + T_REF / 2
        if rise - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"reference edge at {rise:.4e} s overlaps the one before")
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return pwl(points)


def merge(windows):
    merged = []
    for begin, end in sorted(windows):
        if merged and begin <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([begin, end])
    return merged


def fine_sources(windows, step):
    """A gated sine on a capacitor, whose truncation error holds the step near `step` inside.

    Breakpoints would not do: a pulse with zero width sets none, and ngspice cuts the
    step tenfold after each one. The sine's period of seven steps is what ngspice's
    trapezoidal error control gives here.
    """
    windows = merge(windows)
    if not windows:
        return []
    points = [(0.0, 0.0)]
    for begin, end in windows:
        begin = max(begin, points[-1][0] + 2 * EDGE)
        if end <= begin:
            continue
        points += [(begin - EDGE / 10, 0.0), (begin, 1.0), (end, 1.0), (end + EDGE / 10, 0.0)]
    return [f"vfine_gate fine_gate 0 {pwl(points)}",
            f"bfine fine 0 v = v(fine_gate) * 0.1 * sin(6.2831853 * time / {7 * step:.4e})",
            "cfine fine 0 100f"]


def fine_windows(rises, enabled, injected, setup):
    """Around the enabled R7 rise, the detector's and pump's events of every cycle and each
    injected edge.

    The R7 rise is the origin of each cycle's delay. Read at the coarse step, its crossing
    moves by up to 10 ps with the sampling phase, which alternates from one ring cycle to
    the next, and the null's points then scatter by as much.
    """
    windows = []
    for rise, when in zip(rises, enabled):
        pfd = min(rise + setup["ref_delay"], when + setup["fb_delay"])
        late = max(rise + setup["ref_delay"], when + setup["fb_delay"])
        windows.append((pfd + setup["pump_window"][0], late + setup["pump_window"][1]))
        windows.append((when - setup["edge_margin"], when + setup["edge_margin"]))
    for when in injected:
        windows.append((when + setup["select_window"][0], when + setup["select_window"][1]))
    return windows


def code_waves(schedule, vdd):
    """One wave per INJ bit from (time, code) changes, INJ3 first as the code is written."""
    waves = []
    for bit in range(4):
        points, level = [(0.0, 0.0)], 0
        for when, code in schedule:
            new = int(code[bit])
            if new != level:
                points += [(when - EDGE / 2, level * vdd), (when + EDGE / 2, new * vdd)]
                level = new
        waves.append(pwl(points))
    return waves


def deck(setup, run):
    vdd = setup["vdd"]
    band = run["band"]
    lines = [
        "* trellisclock offset bench",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {setup['core']}",
        "",
        f"vdd vdd 0 {vdd:.6g}",
        "* stiff control voltage: its current is the pump's",
        f"vforce vctrl 0 {run['vctrl']:.6g}",
        f"vref ref_drv 0 {reference_wave(run['reference'], vdd)}",
        "rref ref_drv ref_in 50",
    ]
    statics = [("band2", band >> 2 & 1), ("band1", band >> 1 & 1), ("band0", band & 1),
               ("icp1", 0), ("icp0", 1), ("hold", 0), ("pd", 0)]
    for name, level in statics:
        lines += [f"v{name} {name}_drv 0 {level * vdd:.6g}", f"r{name} {name}_drv {name} {CONTROL_OHMS:g}"]
    for bit, wave in zip((3, 2, 1, 0), code_waves(run.get("codes", []), vdd)):
        lines += [f"vinj{bit} inj{bit}_drv 0 {wave}", f"rinj{bit} inj{bit}_drv inj{bit} {CONTROL_OHMS:g}"]
    if run["kick"]:
        reset = pwl([(0.0, 0.0), (1e-9, 0.0), (1e-9 + EDGE, vdd)])
    else:
        reset = f"{vdd:.6g}"
    lines += [f"vrstb rstb_drv 0 {reset}", f"rrstb rstb_drv rstb {CONTROL_OHMS:g}", ""]
    lines += fine_sources(run.get("fine", []), setup["fine_step"])
    lines += [
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]
    if run["kick"]:
        # a running ring's snapshot, so it does not sit at its metastable point
        for k, level in enumerate((1, 0, 0, 0, 0, 1, 1, 1)):
            lines.append(f".ic v(x1.r{k})={level * vdd:.6g}")
    else:
        # C1 starts at the forced voltage: otherwise it charges through R1 for hundreds of
        # ns after each change of VCTRL, and that current is read as the pump's
        kept = [line for line in Path(run["snapshot"]).read_text().splitlines()
                if not line.lower().startswith(".ic v(x1.zero)")]
        lines += kept + [f".ic v(x1.zero)={run['vctrl']:.6g}"]
    step = setup["step"]
    vectors = " ".join(setup["vectors"])
    lines += [
        "",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran {step:.4e} {run['stop']:.6e} 0 {step:.4e}",
        f"wrdata {run['name']}.txt {vectors}",
        "set filetype=binary",
        f"write {run['name']}.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def snapshot(workdir, name, vdd):
    """Every node of the last point as .ic lines, bench-driven nodes left out."""
    values = offset.last_point(workdir / f"{name}.raw")
    (workdir / f"{name}.raw").unlink()
    driven = {"vdd", "vctrl", "0", "fine", "fine_gate"}
    lines = []
    for key, value in values.items():
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        node = key[2:-1]
        if "#" in node or node in driven or node.endswith("_drv"):
            continue
        if not -0.5 * vdd < value < 1.5 * vdd:
            raise BenchError(f"{name}: node {node} ends at {value:g} V")
        lines.append(f".ic v({node})={value:.9g}")
    if not any(line.startswith(".ic v(x1.r7)") for line in lines):
        raise BenchError(f"{name}: the snapshot has no ring node x1.r7")
    path = workdir / f"{name}.ic"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(setup, run):
    workdir = setup["workdir"]
    name = run["name"]
    (workdir / f"{name}.sp").write_text(deck(setup, run))
    init = workdir / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.I)
             and "error(s)" not in line.lower()]
    if proc.returncode != 0 or fatal:
        tail = "\n".join(fatal[:10]) or log[-2000:]
        raise BenchError(f"ngspice failed in {workdir}/{name}.sp (exit {proc.returncode}):\n{tail}")
    data = measure.read_wrdata(workdir / f"{name}.txt", ["time"] + setup["vectors"])
    if data["time"][-1] < run["stop"] * (1 - 1e-6):
        raise BenchError(f"{name} ends at {data['time'][-1]:.4e} s, before {run['stop']:.4e} s")
    setup["runs"] += 1
    return data, snapshot(workdir, name, setup["vdd"])


# edges

def ring_edges(data, half, after=0.0):
    edges = {}
    for node in RING_NODES:
        for rising in (True, False):
            times = measure.crossings(data["time"], data[f"v({node})"], half, rising=rising)
            edges[(node, "rise" if rising else "fall")] = times[times > after]
    return edges


def crossing(data, node, half, rising=True):
    return measure.crossings(data["time"], data[f"v({node})"], half, rising=rising)


def enabled_edges(data, half):
    """Ring edges that the divider passes to FB: each FB rise and the R7 rise before it."""
    fb = crossing(data, "x1.fb", half)
    r7 = crossing(data, "x1.r7", half)
    pairs = []
    for when in fb:
        before = r7[r7 < when]
        if len(before):
            pairs.append((before[-1], when))
    if len(pairs) < 2:
        raise BenchError("fewer than two FB edges; the divider did not run")
    return np.array(pairs)


# search for 625 MHz

def probe(setup, args, label, band, vctrl, stop, start_from, tau=None, taus=None, planned=None):
    """A run at one control voltage, its frequency once settled, and its snapshot.

    With `planned` delays, each reference edge follows an enabled R7 rise, predicted from
    the previous run, by that delay, and the run lasts until the last cycle is whole.
    """
    if planned is None:
        rises = list(2e-9 + T_REF * np.arange(int(stop / T_REF)))
    else:
        previous, delays, target = planned
        enabled = plan_enabled(previous, len(delays), tau, setup["vdd"] / 2, target,
                               first_after=max(0.0, -min(delays)) + 0.3e-9)
        rises = list(enabled + np.array(delays))
        stop = max(stop, rises[-1] + T_REF / 2 + 0.2e-9)
    run = dict(name=label, band=band, vctrl=vctrl, stop=stop, kick=start_from is None,
               snapshot=start_from["snapshot"] if start_from else None, reference=rises)
    if planned is not None:
        run["fine"] = fine_windows(rises, enabled, [], setup)
    data, snap = run_ngspice(setup, run)
    half = setup["vdd"] / 2
    edges = ring_edges(data, half, after=3e-9 if start_from is None else 1e-9)
    if min(len(times) for times in edges.values()) < 4:
        raise BenchError(f"{label}: the ring did not oscillate at band {band}, {vctrl:.4f} V")
    if taus is not None:
        tau, fit = offset.settling_time_constant(edges, taus)
    else:
        fit = offset.phase_fit(edges, tau=tau)
    frequency = 1 / fit["period"]
    print(f"{label}: band {band}, {vctrl:.4f} V, {frequency / 1e6:.3f} MHz settled "
          f"(tau {tau * 1e9:.1f} ns, rms {fit['rms'] * 1e12:.2f} ps)", file=sys.stderr)
    return dict(frequency=frequency, fit=fit, tau=tau, data=data, snapshot=snap, run=run)


def reference_timing(result, half):
    """REF_IN to REF_PFD delay, and R7 rise to FB rise through the divider's gate."""
    data = result["data"]
    ref_pfd = crossing(data, "x1.ref_pfd", half)
    delays = []
    for rise in result["run"]["reference"][-3:]:
        later = ref_pfd[(ref_pfd > rise) & (ref_pfd < rise + T_REF / 2)]
        if not len(later):
            raise BenchError("no REF_PFD edge follows a reference edge")
        delays.append(later[0] - rise)
    pairs = enabled_edges(data, half)
    return float(np.mean(delays)), float(np.mean(pairs[-3:, 1] - pairs[-3:, 0])), pairs


def next_band(band, vctrl625):
    if vctrl625 > WINDOW[1] - 0.05:
        return band + 1
    if vctrl625 < WINDOW[0] + 0.05:
        return band - 1
    return band


# planning in a chained run's time

def plan_enabled(previous, count, tau, half, target, first_after=1.5e-9):
    """Enabled R7 rises of the run that starts from `previous`'s last point.

    The period moves from its value at the end of the previous run to `target` with
    the ring's settling time constant.
    """
    fit = previous["fit"]
    stop = previous["run"]["stop"]
    last = len(fit["phases"]) - 1
    when = fit["predict"](("x1.r7", "rise"), last, enabled_edges(previous["data"], half)[-1, 0])
    start = offset.instantaneous_period(fit, tau, stop)
    times, cycles = [], 0
    while len(times) < count:
        after = max(when - stop, 0.0)
        when += target + (start - target) * (math.exp(-after / tau) if tau else 0.0)
        cycles += 1
        if cycles % 4 == 0 and when - stop > first_after:
            times.append(when - stop)
    return np.array(times)


def cycle_charges(result, half, after):
    """Net pump charge and delay after the enabled R7 rise of each whole reference cycle.

    The first cycle is left out: the detector may still hold a state from the previous
    run's reference phase, and pump through most of it.
    """
    data, run = result["data"], result["run"]
    pairs = enabled_edges(data, half)
    points = []
    for rise in run["reference"][1:]:
        if rise - T_REF / 2 < after or rise + T_REF / 2 > run["stop"]:
            continue
        enabled = pairs[np.argmin(np.abs(pairs[:, 0] - rise)), 0]
        if abs(rise - enabled) > T_REF / 4:
            continue
        charge = measure.net_charge(data["time"], data["i(vforce)"], rise - T_REF / 2,
                                    rise + T_REF / 2)
        points.append((rise - enabled, charge))
    return points


def free_edge(edges, fit, near, zones=()):
    """Free-running R7 rise nearest `near`, carried from the ring's edges just before it."""
    when, _ = offset.local_edge(edges, fit["offsets"], ("x1.r7", "rise"), near, fit["period"],
                                zones=zones)
    return when


def realign(setup, previous, band, vctrl, null, events, half, label, round_trips, sweep=(),
            delta=0.0, gain4=1.0, spaced=(), calibration=None, tau=None):
    """Reference cycles at the planned null plus each sweep offset, then one select window of
    injection per event.

    The first sweep offset is held for one more cycle, the lead-in, whose charge window
    is cut at the run's start, before its pump event. Windows listed in `spaced` are followed by one window without
    injection. Steps are read against the same edges one reference cycle earlier, less
    the step that a window without injection makes, which is measured here or passed in.
    """
    baseline = len(sweep)
    windows = [("0000", sweep[0] if sweep else 0.0)] + [("0000", shift) for shift in sweep]
    for k, event in enumerate(events):
        windows.append(event)
        if k in spaced:
            windows.append(("0000", 0.0))
    # with tau, the ring still settles from the previous run's voltage towards 625 MHz
    period = 1 / F_RING if tau else previous["fit"]["period"]
    enabled = plan_enabled(previous, len(windows), tau, half, period,
                           first_after=max(0.0, -null) + 0.3e-9)

    # reference edges, with the steps that earlier events are expected to have made
    rises, expected, schedule, moved = [], [], [], 0.0
    for (code, misalignment), when in zip(windows, enabled):
        expected.append(when + moved)
        rises.append(when + moved + null + misalignment)
        if when - T_REF / 2 > EDGE:
            schedule.append((when + moved - T_REF / 2, code))
        if code != "0000":
            moved += BETA[code] * gain4 * (misalignment + delta)
    schedule.append((enabled[-1] + moved + T_REF / 2, "0000"))
    stop = enabled[-1] + moved + 0.75 * T_REF
    run = dict(name=label, band=band, vctrl=vctrl, stop=stop, kick=False,
               snapshot=previous["snapshot"], reference=rises, codes=schedule,
               fine=fine_windows(rises, expected, [when for (code, _), when in
                                                   zip(windows, expected) if code != "0000"], setup))
    data, snap = run_ngspice(setup, run)
    t = data["time"]

    sel_rises = crossing(data, "x1.sel", half)
    sel_falls = crossing(data, "x1.sel", half, rising=False)
    select = {node: (crossing(data, node, half), crossing(data, node, half, rising=False))
              for node in SELECT_NODES}
    windows_found = []
    for m, ((code, _), when) in enumerate(zip(windows, expected)):
        opened = sel_rises[np.argmin(np.abs(sel_rises - when))] if len(sel_rises) else math.inf
        closed = sel_falls[sel_falls > opened]
        if not len(closed) or abs(opened - when) > T_REF / 4:
            raise BenchError(f"{label}: no select window near {when:.4e} s")
        start, end = opened, closed[0]
        quarters = []
        for bit in range(4):
            if code[3 - bit] != "1":
                continue
            up, down = select[SELECT_NODES[bit]]
            up = up[(up > opened - 0.2e-9) & (up < end + 0.2e-9)]
            if not len(up):
                raise BenchError(f"{label}: {SELECT_NODES[bit]} does not rise in window {m}")
            down = down[down > up[0]]
            if not len(down):
                raise BenchError(f"{label}: {SELECT_NODES[bit]} does not fall in window {m}")
            quarters.append((up[0], down[0]))
            start, end = min(start, up[0]), max(end, down[0])
        windows_found.append((code, start - 20e-12, end + round_trips * period, quarters))
    zones = [(low, high) for code, low, high, _ in windows_found if code != "0000"]
    edges = ring_edges(data, half, after=1e-9)
    fit = offset.phase_fit(edges, zones)

    # one reference cycle against the one before, in the part after the window
    cycle_steps = []
    for m, (code, low, high, _) in enumerate(windows_found):
        if m == 0:
            cycle_steps.append(math.nan)
            continue
        later = [rise for rise in sel_rises if rise > high]
        read = (high, (later[0] - 50e-12) if later else t[-1])
        cycle_steps.append(offset.cycle_step(edges, read, 4, fit["period"], zones)["step"])
    quiet = [cycle_steps[m] for m in range(1, len(windows)) if windows[m][0] == "0000"]
    if calibration is None:
        if not quiet:
            raise BenchError(f"{label}: no window without injection to calibrate the steps")
        calibration = float(np.mean(quiet))

    misalignments, steps = [], []
    for m, (code, low, high, _) in enumerate(windows_found):
        if code == "0000":
            continue
        free = free_edge(edges, fit, expected[m], zones)
        misalignments.append(rises[m] - free - null)
        steps.append(cycle_steps[m] - calibration)

    # the lead-in's charge window is cut at the run's start, before its pump event
    charges, baseline_misalignments = [], []
    for m in range(baseline + 1 if baseline else 0):
        charges.append(measure.net_charge(t, data["i(vforce)"], max(rises[m] - T_REF / 2, t[0]),
                                          rises[m] + T_REF / 2))
        # no injection has come yet, so the R7 edge itself is the free-running one
        r7_rises = crossing(data, "x1.r7", half)
        actual = r7_rises[np.argmin(np.abs(r7_rises - expected[m]))]
        if abs(actual - expected[m]) > period / 4:
            raise BenchError(f"{label}: no R7 rise near the planned {expected[m]:.4e} s")
        baseline_misalignments.append(rises[m] - actual - null)

    reft = crossing(data, "x1.reft", half)
    r7 = crossing(data, "x1.r7", half)
    r7_falls = crossing(data, "x1.r7", half, rising=False)
    r3 = crossing(data, "x1.r3", half)
    first = next(found for found in windows_found if found[0] != "0000")
    margins = [offset.window_margins(up, down, reft, r7, r7_falls, r3) for up, down in first[3]]
    margin = dict(rise=min(one["rise"] for one in margins),
                  fall=min(one["fall"] for one in margins))
    print(f"{label}: steps {np.round(np.array(steps) * 1e12, 2)} ps at misalignments "
          f"{np.round(np.array(misalignments) * 1e12, 2)} ps, steps without injection "
          f"{np.round(np.array(quiet) * 1e12, 2)} ps, calibration {calibration * 1e12:.2f} ps, "
          f"phase rms {np.round(np.array(fit['segment_rms']) * 1e12, 2)} ps, baseline "
          f"{np.round(np.array(baseline_misalignments) * 1e12, 2)} ps and "
          f"{np.round(np.array(charges) * 1e15, 4)} fC", file=sys.stderr)
    last = dict(fit=fit, tau=None, data=data, snapshot=snap, run=run)
    return dict(steps=steps, misalignments=misalignments, calibration=calibration,
                charges=charges, delays=baseline_misalignments, margins=margin, last=last,
                fit=fit, reft=reft, r7=r7, rises=rises)


def print_figures(figures, started):
    """Every figure there is, with the CPU time so far; names of those not finite."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (usage.ru_utime - started[0].ru_utime + usage.ru_stime - started[0].ru_stime
                        + children.ru_utime - started[1].ru_utime
                        + children.ru_stime - started[1].ru_stime)
    failures = []
    for name in FIGURES:
        if name in figures:
            value = figures[name]
            if not np.isfinite(value):
                failures.append(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    return failures


def main():
    args = parse_args()
    started = (resource.getrusage(resource.RUSAGE_SELF),
               resource.getrusage(resource.RUSAGE_CHILDREN))

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir)
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"pfdcp_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)
    sample = bool(os.environ.get("SIGNOFF_SEED")) or args.seed is not None
    all_codes = args.all_codes or not sample

    header, vdd, netlist, core = build_inputs(args, workdir)
    half = vdd / 2
    band, vctrl = PRESET.get(args.corner, (3, 0.85))
    band = args.band if args.band is not None else band
    vctrl = args.vctrl if args.vctrl is not None else vctrl
    step = 1 / F_RING / 50
    vectors = [f"v({node})" for node in RING_NODES + SELECT_NODES]
    vectors += ["v(x1.reft)", "v(x1.ref_pfd)", "v(x1.fb)", "v(x1.sel)", "i(vforce)"]
    setup = dict(header=header, netlist=netlist, core=core, vdd=vdd, step=step,
                 fine_step=args.fine_step_ps * 1e-12, pump_window=(-0.06e-9, 0.4e-9),
                 edge_margin=0.1e-9,
                 select_window=(-0.35e-9, 0.45e-9), vectors=vectors, workdir=workdir, runs=0)
    figures = {}

    # 1. band and control voltage of 625 MHz
    taus = np.geomspace(3e-9, 60e-9, 25)
    first = probe(setup, args, "settle", band, vctrl, args.settle_ns * 1e-9, None, taus=taus)
    tau = first["tau"]
    for _ in range(3):
        guess = vctrl + (F_RING - first["frequency"]) / NOMINAL_GAIN
        moved = next_band(band, guess)
        if moved == band or not 0 <= moved <= 7:
            break
        band = moved
        # from the kick again, since a band switch in a running ring leaves a glitch
        first = probe(setup, args, f"settle_band{band}", band, vctrl, args.settle_ns * 1e-9,
                      None, taus=taus)
        tau = first["tau"]
    ref_delay, fb_delay, _ = reference_timing(first, half)
    setup.update(ref_delay=ref_delay, fb_delay=fb_delay)
    print(f"REF_IN to REF_PFD {ref_delay * 1e12:.1f} ps, R7 to FB {fb_delay * 1e12:.1f} ps",
          file=sys.stderr)

    # the second point's reference cycles sit at two delays, which give the pump's line
    step_v = (F_RING - first["frequency"]) / NOMINAL_GAIN
    step_v = math.copysign(min(max(abs(step_v), 0.004), 0.15), step_v)
    guess_null = fb_delay - ref_delay
    # ending at the guess, so the next run's first cycle does not follow a large jump
    delays = [guess_null - args.probe_spread_ps * 1e-12] * 2 + [guess_null]
    second = probe(setup, args, "probe", band, vctrl + step_v, args.probe_ns * 1e-9, first,
                   tau=tau, planned=(first, delays, 1 / (first["frequency"] + NOMINAL_GAIN * step_v)))
    points = [(vctrl, first["frequency"]), (vctrl + step_v, second["frequency"])]
    gain = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    print(f"gain {gain / 1e6:.1f} MHz/V", file=sys.stderr)
    if not 10e6 < gain < 3000e6:
        raise BenchError(f"ring gain {gain / 1e6:.1f} MHz/V is not a ring's")

    # 2. the null. The second point's two cycles give a first estimate, and three cycles
    # 20 ps apart around it give the null, just before the realignment in the same run.
    vctrl625 = points[1][0] + (F_RING - points[1][1]) / gain
    if not WINDOW[0] <= vctrl625 <= WINDOW[1]:
        raise BenchError(f"625 MHz needs {vctrl625:.3f} V in band {band}, outside the window")
    searched = cycle_charges(second, half, after=1e-9)
    guess = offset.pump_null([delay for delay, _ in searched], [charge for _, charge in searched])
    print(f"first null estimate {guess['null'] * 1e12:.2f} ps after R7 from "
          f"{len(searched)} cycles, pump {-guess['slope'] * 1e6:.1f} uA", file=sys.stderr)
    spacing = args.null_spacing_ps * 1e-12
    estimate = guess["null"]

    # 3. one realignment at the null, alone in its select window, and one window without
    # injection that calibrates the steps
    # The first estimate comes from another control voltage and a settling ring, so the null
    # may fall outside the three points. The run is then repeated about the null it found,
    # from its own end, a bounded number of times.
    previous, settling = second, tau
    for attempt in range(args.null_attempts):
        label = "realign" if attempt == 0 else f"realign{attempt + 1}"
        result = realign(setup, previous, band, vctrl625, estimate, [("1111", 0.0)], half,
                         label, round_trips=args.round_trips, spaced=(0,),
                         sweep=(spacing, 0.0, -spacing), tau=settling)
        delays = np.array(result["delays"]) + estimate
        charges = np.array(result["charges"])
        null = offset.pump_null(delays[1:], charges[1:])
        frequency = 1 / result["fit"]["period"]
        residue = (frequency / F_RING - 1) * 1e6
        print(f"{label}: {frequency / 1e6:.3f} MHz at {vctrl625:.4f} V, null "
              f"{null['null'] * 1e12:.2f} ps after R7", file=sys.stderr)
        near = abs(residue) <= args.residue_ppm / 2
        if (null["inside"] and near) or attempt == args.null_attempts - 1:
            break
        move = null["null"] - estimate
        estimate += math.copysign(min(abs(move), 0.5 / F_RING), move)
        previous, settling = result["last"], None
        if not near:
            # secant through the last two control voltages, the ring's own gain
            points.append((vctrl625, frequency))
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            if 10e6 < slope < 3000e6:
                gain = slope
            vctrl625 += (F_RING - frequency) / gain
            if not WINDOW[0] <= vctrl625 <= WINDOW[1]:
                raise BenchError(f"625 MHz needs {vctrl625:.3f} V in band {band}, outside "
                                 "the window")
            settling = tau
    s0 = result["steps"][0]
    d0 = result["misalignments"][0] + estimate - null["null"]
    middle = 2
    figures["vctrl625_v"] = vctrl625
    figures["band"] = band
    figures["f_residue_ppm"] = math.nan
    figures["null_after_r7_ps"] = null["null"] * 1e12
    figures["pump_current_ua"] = -null["slope"] * 1e6
    figures["null_line_rms_fc"] = null["rms"] * 1e15
    figures["repeat_charge_fc"] = (charges[1] - charges[0]
                                   - null["slope"] * (delays[1] - delays[0])) * 1e15
    figures["net_charge_fc"] = charges[middle] * 1e15
    figures["null_cycle_misalignment_ps"] = (delays[middle] - null["null"]) * 1e12
    data = result["last"]["data"]
    ref_pfd = crossing(data, "x1.ref_pfd", half)
    tap_delays = []
    for rise in result["rises"]:
        later = ref_pfd[(ref_pfd > rise) & (ref_pfd < rise + T_REF / 2)]
        if not len(later):
            raise BenchError("no REF_PFD edge follows a reference edge")
        tap_delays.append(later[0] - rise)
    figures["ref_tap_delay_ps"] = float(np.mean(tap_delays)) * 1e12
    reft, r7 = result["reft"], result["r7"]
    near = reft[np.argmin(np.abs(reft - result["rises"][middle]))]
    figures["reft_minus_r7_ps"] = (near - r7[np.argmin(np.abs(r7 - near))]) * 1e12
    if not null["inside"]:
        print_figures(figures, started)
        raise BenchError(f"the null lies {null['null'] * 1e12:.1f} ps after R7, far outside "
                         "the points")

    # gain at +-a about the null, planned from the ring's phase after that step
    a = args.misalignment_ps * 1e-12
    codes = ("1111", "0111", "0011", "0001") if all_codes else ("1111",)
    events = [(code, sign * a) for code in codes for sign in (-1, 1)]
    # and one where the injection should move the ring by nothing, at gain 1
    events.append(("1111", d0 - s0))
    gains = realign(setup, result["last"], band, vctrl625, null["null"], events, half, "gains",
                    round_trips=args.round_trips, delta=s0 - d0, gain4=1.0,
                    calibration=result["calibration"])
    failures = []
    for k, code in enumerate(codes):
        try:
            gain_k = offset.injection_gain(gains["misalignments"][2 * k:2 * k + 2],
                                           gains["steps"][2 * k:2 * k + 2])
            figures[f"beta_eff_{round(BETA[code] * 4)}"] = gain_k
        except MeasureError as error:
            failures.append(f"beta_eff of {code}: {error}")
    figures["f_residue_ppm"] = (1 / gains["fit"]["period"] / F_RING - 1) * 1e6
    figures["neutral_event_step_ps"] = gains["steps"][-1] * 1e12
    try:
        neutral = offset.neutral_point([d0, gains["misalignments"][-1]],
                                       [s0, gains["steps"][-1]])
        figures["neutral_offset_ps"] = -neutral * 1e12
    except MeasureError as error:
        failures.append(f"neutral point: {error}")
    try:
        delta = offset.offset_from_step(s0, d0, figures.get("beta_eff_4", math.nan))
        figures["static_phase_error_ps"] = delta * 1e12
    except MeasureError as error:
        failures.append(f"static phase error: {error}")
    figures["null_step_ps"] = s0 * 1e12
    figures["null_event_misalignment_ps"] = d0 * 1e12
    figures["sel_rise_margin_ps"] = result["margins"]["rise"] * 1e12
    figures["sel_fall_margin_ps"] = result["margins"]["fall"] * 1e12

    failures += print_figures(figures, started)

    # checks, after every figure is out
    if abs(figures["f_residue_ppm"]) > args.residue_ppm:
        failures.append(f"frequency residue {figures['f_residue_ppm']:.0f} ppm is over "
                        f"{args.residue_ppm:g} ppm")
    # the pump's charge must follow the delay alone, on a line, cycle after cycle
    charge_limit = 1e-12 * figures["pump_current_ua"] * 1e-6 * 1e15
    if figures["null_line_rms_fc"] > charge_limit:
        failures.append(f"the null's points lie {figures['null_line_rms_fc']:.4f} fC rms off "
                        f"their line, over {charge_limit:.4f} fC (1 ps of pump current)")
    if abs(figures["repeat_charge_fc"]) > charge_limit:
        failures.append(f"two cycles at one delay differ by {figures['repeat_charge_fc']:.4f} fC "
                        f"beyond the line, over {charge_limit:.4f} fC (1 ps of pump current)")
    if failures:
        raise BenchError("; ".join(failures))

if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
