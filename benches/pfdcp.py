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

CELLS = ("refbuf", "pfd", "cp", "lpf", "bias", "ring", "phbuf", "phbuf_fb", "div", "lockdet", "vcmon", "refmon", "phload")

F_REF = 156.25e6
T_REF = 1 / F_REF
F_RING = 625e6
EDGE = 100e-12
CONTROL_OHMS = 1e3
WINDOW = (0.5, 1.2)
BETA = {"0001": 0.25, "0011": 0.5, "0111": 0.75, "1111": 1.0}

# starting band, control voltage and ring gain at each corner, near where the search ended on
# the present ring; the search moves from here
PRESET = {"tt": (1, 0.740, 345e6), "ss_hot": (2, 1.015, 158e6), "ff_cold": (0, 0.697, 577e6)}
DEFAULT_PRESET = (3, 0.85, 300e6)

# with the kit's mismatch models the tt ring reaches 625 MHz some 65 mV lower
SAMPLE_PRESET = {"tt": (1, 0.674, 345e6)}

# detector's null less the settled R7 to FB delay less the REF_IN to REF_PFD delay, in ps
NULL_OFFSET = {"tt": 5.6, "ss_hot": 15.4, "ff_cold": 3.8}

# length of the run from the kick (ns): at ss_hot the period still settles after 15 ns, and its
# fit over a shorter run puts the ring 0.2 % fast
SETTLE_NS = {"tt": 15.0, "ss_hot": 22.0, "ff_cold": 15.0}
DEFAULT_SETTLE_NS = 24.0

# a run with the reference runs the ring this much faster, in ppm, than the settling run and
# the gain predict, so the control voltage is set for 625 MHz less that much on their line
REFERENCE_SHIFT = {"tt": 340, "ss_hot": -510, "ff_cold": 700}

# injection gain and offset (ps) of each code, for placing the cycles after an event (offset
# bench at each corner with the feedback clock on its own stage of R7's buffer)
RESPONSE = {"tt": {"1111": (1.44, -25.0), "0111": (0.98, -20.0), "0011": (0.65, -17.0),
                   "0001": (0.27, -12.0)},
            "ss_hot": {"1111": (1.31, -16.0), "0111": (0.89, -13.0), "0011": (0.60, -10.0),
                       "0001": (0.22, -5.0)},
            "ff_cold": {"1111": (1.65, -21.0), "0111": (1.19, -13.0), "0011": (0.75, -6.0),
                        "0001": (0.39, 2.0)}}

RING_NODES = [f"x1.r{k}" for k in range(8)]
SELECT_NODES = [f"x1.xring.s{k}" for k in range(4)]

FIGURES = ("static_phase_error_ps", "beta_eff_1", "beta_eff_2", "beta_eff_3", "beta_eff_4",
           "beta_eff_error_max", "neutral_offset_1_ps", "neutral_offset_2_ps",
           "neutral_offset_3_ps", "neutral_offset_4_ps", "bend_4_ps", "null_after_r7_ps",
           "null_shift_injected_ps", "null_shift_half_ps", "offset_no_injection_ps",
           "offset_beta1_ps",
           "net_charge_fc", "null_cycle_misalignment_ps", "pump_current_ua", "null_line_rms_fc",
           "null_line_rms_ps", "phase_fit_rms_ps", "sel_rise_margin_ps", "sel_fall_margin_ps",
           "reft_minus_r7_ps", "ref_tap_delay_ps", "vctrl625_v", "band", "f_residue_ppm",
           "cpu_s")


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
    parser.add_argument("--misalignment-ps", type=float, default=20.0,
                        help="reference offset from the null of the events")
    parser.add_argument("--spread-ps", type=float, default=25.0,
                        help="reference offset of the null's cycles from the estimate")
    parser.add_argument("--bracket-ps", type=float, default=100.0,
                        help="reference offset of the bracketing cycles from the first estimate")
    parser.add_argument("--residue-ppm", type=float, default=2000.0,
                        help="largest frequency residue of the 625 MHz search")
    parser.add_argument("--gain-tolerance", type=float, default=0.1,
                        help="relative error of the preset gain, which decides whether a step "
                        "to 625 MHz needs a tuning run")
    parser.add_argument("--attempts", type=int, default=2, help="measuring runs at most")
    parser.add_argument("--settle-ns", type=float,
                        help="run from the kick, by default the corner's settling length")
    parser.add_argument("--lead-in", type=int, default=2,
                        help="reference cycles before the null's cycles, which they leave unread")
    parser.add_argument("--round-trips", type=float, default=1.0,
                        help="ring periods after the select closes before edges are read")
    parser.add_argument("--fine-step-ps", type=float, default=8.0,
                        help="time step around the pump's events and the select windows")
    parser.add_argument("--ph7-extra-ff", type=float, default=0.0,
                        help="load on PH7 above the 20 fF of every phase, for the user's load")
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


def library_section(path, name):
    """Cards of a section of a model library, its includes and inner sections written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise BenchError(f"{path} has no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if line.startswith(".lib "):
            lines += library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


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
            # the sign-off tool's form of a mismatch sample, for runs outside it: the kit's
            # section written out as includes, which loads far faster than its .lib call
            corner = kit.CORNERS[args.corner]
            lines = library_section(kit.combined() / "sky130.lib.spice", f"{corner['process']}_mm")
            header.write_text("\n".join(lines) + f"\n.option seed={args.seed}\n"
                              f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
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
    lines += [f"cload{k} ph{k} 0 {20 + (setup['ph7_extra_ff'] if k == 7 else 0):g}f"
              for k in range(8)]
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
        "rusage all",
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
    """Each FB rise and the R7 rise before it, which opens the enabled ring cycle."""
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


def next_band(band, vctrl625):
    if vctrl625 > WINDOW[1] - 0.05:
        return band + 1
    if vctrl625 < WINDOW[0] + 0.05:
        return band - 1
    return band


# planning in a chained run's time

def plan_enabled(previous, count, tau, half, target, first_after=1.5e-9):
    """Enabled R7 rises of the run that starts from `previous`'s last point.

    The count starts from the last enabled R7 rise, and the period moves from the
    previous fit's period at its end to `target` with the ring's settling time constant.
    """
    stop = previous["run"]["stop"]
    pairs = enabled_edges(previous["data"], half)
    when = pairs[-1, 0]
    # carried by the steps of the previous run's events after it
    zones = previous.get("zones", [])
    if zones:
        phases = previous["fit"]["phases"]
        when += phases[-1] - phases[sum(1 for _, high in zones if high < when)]
    fit = previous["fit"]
    start = fit["period"]
    if tau and fit["drift"]:
        start /= 1 + fit["drift"] / tau * math.exp(-(stop - fit["origin"]) / tau)
    if abs(start * F_RING - 1) > 0.2:
        raise BenchError(f"the ring's period {start * 1e12:.1f} ps is far from 625 MHz's")
    times, cycles = [], 0
    while len(times) < count:
        after = max(when - stop, 0.0)
        when += target + (start - target) * (math.exp(-after / tau) if tau else 0.0)
        cycles += 1
        if cycles % 4 == 0 and when - stop > first_after:
            times.append(when - stop)
    return np.array(times)


# runs

def expected_step(prior, code, misalignment):
    """Step of an event from the prior's (gain, offset) of its code, else beta times the
    misalignment."""
    gain, delta = prior.get(code, (BETA[code], 0.0))
    return gain * (misalignment + delta)


def planned_run(setup, previous, label, band, vctrl, windows, estimate, tau, target, prior):
    """Reference cycles after `previous`, each at the planned enabled R7 rise plus the
    estimated null, the window's misalignment and the steps of the events before it.

    windows holds (code, misalignment) pairs; a code other than 0000 drives INJ for that
    cycle's select window alone. prior maps a code to the gain and offset that its events
    are expected to have.
    """
    half = setup["vdd"] / 2
    enabled = plan_enabled(previous, len(windows), tau, half, target,
                           first_after=max(0.0, -estimate) + 0.3e-9)
    rises, expected, schedule, moved = [], [], [], 0.0
    for (code, misalignment), when in zip(windows, enabled):
        expected.append(when + moved)
        rises.append(when + moved + estimate + misalignment)
        if when - T_REF / 2 > EDGE:
            schedule.append((when + moved - T_REF / 2, code))
        if code != "0000":
            moved += expected_step(prior, code, misalignment)
    schedule.append((expected[-1] + T_REF / 2, "0000"))
    injected = [when for (code, _), when in zip(windows, expected) if code != "0000"]
    stop = expected[-1] + 0.75 * T_REF
    run = dict(name=label, band=band, vctrl=vctrl, stop=stop, kick=False,
               snapshot=previous["snapshot"], reference=rises, codes=schedule,
               fine=fine_windows(rises, expected, injected, setup))
    data, snap = run_ngspice(setup, run)
    return dict(data=data, snapshot=snap, run=run, windows=list(windows),
                expected=np.array(expected), rises=np.array(rises), estimate=estimate)


def settle(setup, label, band, vctrl, stop):
    """A run from the kick without a reference until one edge near its end, its settled
    frequency, the R7 to FB delay and the REF_IN to REF_PFD delay."""
    half = setup["vdd"] / 2
    rise = stop - setup["settle_tail"]
    run = dict(name=label, band=band, vctrl=vctrl, stop=stop, kick=True, snapshot=None,
               reference=[rise])
    data, snap = run_ngspice(setup, run)
    edges = ring_edges(data, half, after=4e-9)
    edges = {key: times[times < rise - 0.1e-9] for key, times in edges.items()}
    if min(len(times) for times in edges.values()) < 4:
        raise BenchError(f"{label}: the ring did not oscillate at band {band}, {vctrl:.4f} V")
    tau, fit = offset.settling_time_constant(edges, np.geomspace(2e-9, 40e-9, 31))
    # FB from the kick's first 4 ns still lags by the unsettled bias
    fb = crossing(data, "x1.fb", half)
    pairs = enabled_edges(data, half)
    pairs = pairs[pairs[:, 0] > 4e-9]
    if len(pairs) < 2:
        raise BenchError(f"{label}: fewer than two FB edges after the kick's first 4 ns")
    kind, lag = offset.feedback_edge(fb[fb > 4e-9], crossing(data, "x1.r7", half),
                                     crossing(data, "x1.r7", half, rising=False), count=2)
    ref_pfd = crossing(data, "x1.ref_pfd", half)
    later = ref_pfd[(ref_pfd > rise) & (ref_pfd < rise + T_REF / 2)]
    if not len(later):
        raise BenchError(f"{label}: no REF_PFD edge follows the reference edge")
    result = dict(data=data, snapshot=snap, run=run, fit=fit, frequency=1 / fit["period"],
                  tau=tau, fb_delay=float(np.mean(pairs[-3:, 1] - pairs[-3:, 0])),
                  feedback_edge=kind, fb_lag=lag, ref_delay=float(later[0] - rise))
    print(f"{label}: band {band}, {vctrl:.4f} V, {result['frequency'] / 1e6:.3f} MHz "
          f"settled (tau {tau * 1e9:.1f} ns, rms {fit['rms'] * 1e12:.2f} ps), "
          f"R7 to FB {result['fb_delay'] * 1e12:.1f} ps, "
          f"FB {lag * 1e12:.1f} ps after the R7 {kind}, "
          f"REF_IN to REF_PFD {result['ref_delay'] * 1e12:.1f} ps", file=sys.stderr)
    return result


def select_windows(data, half, windows, expected, label):
    """Each injected window's start and end at the mux select nodes, and its quarters."""
    sel_rises = crossing(data, "x1.sel", half)
    sel_falls = crossing(data, "x1.sel", half, rising=False)
    select = {node: (crossing(data, node, half), crossing(data, node, half, rising=False))
              for node in SELECT_NODES}
    found = {}
    for m, ((code, _), when) in enumerate(zip(windows, expected)):
        if code == "0000":
            continue
        if not len(sel_rises):
            raise BenchError(f"{label}: SEL never rises")
        opened = sel_rises[np.argmin(np.abs(sel_rises - when))]
        closed = sel_falls[sel_falls > opened]
        if not len(closed) or abs(opened - when) > T_REF / 4:
            raise BenchError(f"{label}: no select window near {when:.4e} s")
        start, end, quarters = opened, closed[0], []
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
        found[m] = (start, end, quarters)
    return found


def analyse(setup, result, round_trips, label):
    """Delays, charges, steps and misalignments of a planned run."""
    data, run = result["data"], result["run"]
    half = setup["vdd"] / 2
    windows, expected, rises = result["windows"], result["expected"], result["rises"]
    period = 1 / F_RING
    found = select_windows(data, half, windows, expected, label)
    zones = [(start - 20e-12, end + round_trips * period) for start, end, _ in found.values()]
    # the lead-in cycle is left out: the detector and the reference monitor may still
    # hold the previous run's state
    edges = ring_edges(data, half, after=max(1e-9, rises[0] + T_REF / 2))
    # the ring still settles from the last change of VCTRL with the kick's time constant
    tau = setup["tau"]
    fit = offset.phase_fit(edges, zones, tau=tau, slots=4)

    # segment of each cycle: the zones that closed before its enabled edge
    segments = [sum(1 for _, high in zones if high < when) for when in expected]
    r7 = np.array([fit["predict"](("x1.r7", "rise"), k, when)
                   for k, when in zip(segments, expected)])
    # each planned cycle's R7 edge that the divider passes must be followed by FB. A falling
    # edge comes after the injected rise, so in an injected cycle it carries that cycle's step.
    passed = r7.copy()
    if setup["feedback_edge"] == "fall":
        for m, (k, when) in enumerate(zip(segments, r7)):
            passed[m] = fit["predict"](("x1.r7", "fall"), k, when + period / 2)
            if m in found:
                step = fit["phases"][k + 1] - fit["phases"][k]
                passed[m] = fit["predict"](("x1.r7", "fall"), k + 1, passed[m] + step)
    strays = offset.unfollowed_edges(passed, crossing(data, "x1.fb", half), setup["fb_lag"],
                                     period / 4, T_REF / 4)
    delays = rises - r7

    # a realignment whose reference edge misses the select window moves the ring by the
    # window's closing, so it gives no point of the injection's response
    reft = crossing(data, "x1.reft", half)
    inside = {m: offset.reference_in_window(quarters, reft)
              for m, (_, _, quarters) in found.items()}

    charges = np.full(len(rises), math.nan)
    t = data["time"]
    for k, rise in enumerate(rises):
        if k and rise + T_REF / 2 <= t[-1]:
            charges[k] = measure.net_charge(t, data["i(vforce)"], rise - T_REF / 2,
                                            rise + T_REF / 2)
    ref_pfd = crossing(data, "x1.ref_pfd", half)
    tap, reft_delay = [], []
    for rise in rises:
        later = ref_pfd[(ref_pfd > rise) & (ref_pfd < rise + T_REF / 2)]
        near = reft[(reft > rise) & (reft < rise + T_REF / 2)]
        tap.append(later[0] - rise if len(later) else math.nan)
        reft_delay.append(near[0] - rise if len(near) else math.nan)

    steps = {}
    for m in found:
        k = segments[m]
        steps[m] = float(fit["phases"][k + 1] - fit["phases"][k])
    print(f"{label}: {1 / fit['period'] / 1e6:.3f} MHz settled, drift "
          f"{fit['drift'] * 1e12:.1f} ps, phase rms "
          f"{np.round(np.array(fit['segment_rms']) * 1e12, 2)} ps", file=sys.stderr)
    if strays:
        print(f"{label}: no FB edge follows the planned R7 {setup['feedback_edge']}s at "
              f"{np.round(np.array(strays) * 1e9, 3)} ns by the settled delay", file=sys.stderr)
    return dict(fit=fit, tau=tau, strays=strays, delays=delays, charges=charges, steps=steps,
                found=found, inside=inside, segments=segments, tap=np.array(tap),
                reft_delay=np.array(reft_delay), frequency=1 / fit["period"], r7=r7,
                edges=edges, zones=zones)


def print_response(points):
    for code, rows in points.items():
        text = ", ".join(f"{step * 1e12:+.2f} ps at {mis * 1e12:+.2f} ps" for mis, step in rows)
        print(f"response of {code} (step at misalignment): {text}", file=sys.stderr)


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


def main(figures, started):
    args = parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir).resolve()
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"pfdcp_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)
    sample = bool(os.environ.get("SIGNOFF_SEED")) or args.seed is not None
    all_codes = args.all_codes or not sample

    header, vdd, netlist, core = build_inputs(args, workdir)
    half = vdd / 2
    presets = SAMPLE_PRESET if sample else PRESET
    band, vctrl, gain = presets.get(args.corner, PRESET.get(args.corner, DEFAULT_PRESET))
    band = args.band if args.band is not None else band
    vctrl = args.vctrl if args.vctrl is not None else vctrl
    prior = {code: (gain_q, delta * 1e-12)
             for code, (gain_q, delta) in RESPONSE.get(args.corner, {}).items()}
    vectors = [f"v({node})" for node in RING_NODES + SELECT_NODES]
    vectors += ["v(x1.reft)", "v(x1.ref_pfd)", "v(x1.fb)", "v(x1.sel)", "i(vforce)"]
    setup = dict(header=header, netlist=netlist, core=core, vdd=vdd, step=1 / F_RING / 50,
                 fine_step=args.fine_step_ps * 1e-12, pump_window=(-0.06e-9, 0.4e-9),
                 edge_margin=0.1e-9, select_window=(-0.35e-9, 0.45e-9), vectors=vectors,
                 settle_tail=2e-9, workdir=workdir, runs=0, ph7_extra_ff=args.ph7_extra_ff)

    # band of 625 MHz, from the kick without a reference
    settle_ns = args.settle_ns or SETTLE_NS.get(args.corner, DEFAULT_SETTLE_NS)
    first = settle(setup, "settle", band, vctrl, settle_ns * 1e-9)
    for _ in range(3):
        moved = next_band(band, vctrl + (F_RING - first["frequency"]) / gain)
        if moved == band or not 0 <= moved <= 7:
            break
        band = moved
        first = settle(setup, f"settle_band{band}", band, vctrl, settle_ns * 1e-9)
    setup.update(ref_delay=first["ref_delay"], fb_delay=first["fb_delay"], tau=first["tau"],
                 feedback_edge=first["feedback_edge"], fb_lag=first["fb_lag"])

    # 625 MHz on the preset gain where its error leaves the residue well inside its bound,
    # and the null from the settled delays
    points = [(vctrl, first["frequency"])]
    shift = 1 + REFERENCE_SHIFT.get(args.corner, 0) * 1e-6
    step_v = (F_RING / shift - first["frequency"]) / gain
    estimate = first["fb_delay"] - first["ref_delay"] + NULL_OFFSET.get(args.corner, 0.0) * 1e-12
    previous = first
    miss = abs(step_v) * gain * args.gain_tolerance / F_RING
    if miss <= args.residue_ppm * 1e-6 / 2:
        vctrl625 = vctrl + step_v
        print(f"{step_v * 1e3:+.1f} mV to 625 MHz on the preset gain of {gain / 1e6:.1f} MHz/V, "
              f"null estimate {estimate * 1e12:.2f} ps after R7", file=sys.stderr)
    else:
        # a tuning run at the preset's step gives the gain, and a bracket of the null. The
        # pump's charge bends over +-100 ps, so a line through the two outer cycles alone put the
        # null 15 to 33 ps early in most samples and the measuring run missed it; a cycle at the
        # estimate as well lets the bracketing pair span 100 ps.
        step_v = math.copysign(min(max(abs(step_v), 0.005), 0.3), step_v)
        bracket = args.bracket_ps * 1e-12
        tune_windows = [("0000", 0.0), ("0000", -bracket), ("0000", bracket), ("0000", 0.0)]
        tune = planned_run(setup, first, "tune", band, vctrl + step_v, tune_windows, estimate,
                           first["tau"], 1 / (first["frequency"] + gain * step_v) / shift, prior)
        tuned = analyse(setup, tune, args.round_trips, "tune")
        points.append((vctrl + step_v, tuned["frequency"]))
        slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        # a short step gives the slope no better than the preset
        if abs(step_v) >= 0.015 and 0.3 * gain < slope < 3 * gain:
            gain = slope
        print(f"gain {slope / 1e6:.1f} MHz/V measured, {gain / 1e6:.1f} MHz/V used",
              file=sys.stderr)
        try:
            estimate = offset.bracketed_null(tuned["delays"][1:4], tuned["charges"][1:4])
            source = "the bracketing pair"
        except MeasureError:
            estimate = offset.pump_null(tuned["delays"][1:4], tuned["charges"][1:4])["null"]
            source = "their line"
        print(f"bracket: null {estimate * 1e12:.2f} ps after R7 by {source} of delays "
              f"{np.round(tuned['delays'][1:4] * 1e12, 1)} ps and charges "
              f"{np.round(tuned['charges'][1:4] * 1e15, 4)} fC", file=sys.stderr)
        vctrl625 = points[1][0] + (F_RING - points[1][1]) / gain
        previous = dict(tune, fit=tuned["fit"], zones=tuned["zones"])
    figures["band"] = band

    # the null from cycles around the estimate, then realignments at beta 1 on both sides
    # and, at a corner, at the null and at every other code
    spread = args.spread_ps * 1e-12
    a = args.misalignment_ps * 1e-12
    lead = args.lead_in
    if lead < 1:
        raise BenchError("at least one lead-in cycle is needed, since the first cycle's charge "
                         "starts before its run")
    # At ff_cold the FB edge comes up to 6 ps early in some cycles, more often late in a run,
    # so the cycle at the estimate, which brackets the null most often, comes first.
    sweep = [("0000", 0.0)] * lead + [("0000", 0.0), ("0000", -spread), ("0000", spread)]
    # beta 1 on both sides of the null, and beta 1/2, whose own response sets the operating
    # point, in every run
    events = [("1111", -a), ("1111", a), ("0011", -a), ("0011", a)]
    if all_codes:
        events += [("1111", 0.0)] + [(code, sign * a) for code in ("0111", "0001")
                                     for sign in (-1, 1)]
    # the pump's null with injection running at beta 1/2, the operating point of every row: two
    # cycles at beta 1/2 at the null, read along the pump's line from their own charge. They come
    # straight after the null's cycles, where the ring still sits at the null: after the events
    # they landed 36 ps from it at ss_hot, and the charge's bend moved the reading by 3.5 ps.
    half_cycles = [("0011", 0.0), ("0011", 0.0)]
    for attempt in range(args.attempts):
        if not WINDOW[0] <= vctrl625 <= WINDOW[1]:
            raise BenchError(f"625 MHz needs {vctrl625:.3f} V in band {band}, outside the window")
        label = "measure" if attempt == 0 else f"measure{attempt + 1}"
        result = planned_run(setup, previous, label, band, vctrl625,
                             sweep + half_cycles + events, estimate, setup["tau"], 1 / F_RING,
                             prior)
        found = analyse(setup, result, args.round_trips, label)
        # the pump's line gives its current, and the pair of cycles that brackets the null
        # gives the null, since the charge may bend over the points
        null_delays = found["delays"][lead:len(sweep)]
        null_charges = found["charges"][lead:len(sweep)]
        null = offset.pump_null(null_delays, null_charges)
        try:
            null["null"] = offset.bracketed_null(null_delays, null_charges)
        except MeasureError:
            null["inside"] = False
        residue = (found["frequency"] / F_RING - 1) * 1e6
        print(f"{label}: null {null['null'] * 1e12:.2f} ps after R7 from delays "
              f"{np.round(null_delays * 1e12, 1)} ps and charges "
              f"{np.round(null_charges * 1e15, 4)} fC, residue {residue:.0f} ppm", file=sys.stderr)
        if (null["inside"] and abs(residue) <= args.residue_ppm) or attempt == args.attempts - 1:
            break
        move = null["null"] - estimate
        estimate += math.copysign(min(abs(move), 0.5 / F_RING), move)
        points.append((vctrl625, found["frequency"]))
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if 0.3 * gain < slope < 3 * gain:
            gain = slope
        vctrl625 += (F_RING - found["frequency"]) / gain
        previous = dict(result, fit=found["fit"], zones=found["zones"])
    cycles = [(code, found["delays"][m], found["charges"][m], found["steps"].get(m),
               found["inside"].get(m, True))
              for m, (code, _) in enumerate(sweep + half_cycles + events)]
    # the cycles that read the null at beta 1/2 stay out of the responses
    half_null = cycles[len(sweep):len(sweep) + len(half_cycles)]
    cycles = cycles[:len(sweep)] + cycles[len(sweep) + len(half_cycles):]

    # An event follows the steps before it, which are known only to the prior, so the
    # realignments at beta 1 may all land on one side of the null. One more realignment,
    # the first of its own run and so placed within a few ps, then takes the other side.
    # Two cycles without injection come first: INJ changes half a reference cycle before its
    # window, and the fit's slots leave the period to a segment longer than a reference cycle.
    failures = []
    rows = [(delay - null["null"], step) for code, delay, _, step, used in cycles
            if code == "1111" and used]
    reached = len(rows) >= 2
    windows = []
    if reached:
        sides = [mis for mis, _ in rows]
        if not (min(sides) < -a / 4 and max(sides) > a / 4):
            windows = [("0000", 0.0), ("0000", 0.0), ("1111", -a if np.mean(sides) > 0 else a)]
        try:
            prior["1111"] = offset.injection_response(*zip(*rows))
        except MeasureError:
            prior["1111"] = (1.0, float(np.mean([step - mis for mis, step in rows])))
        label = "side"
    else:
        # REFT missed the select window at the null, so realignments there show only the
        # window's closing. The next run realigns about the point where REFT meets the R7
        # rise, from REFT's delay at the null, and its realignments alone give the response.
        centre = -(float(np.nanmean(found["reft_delay"][lead:len(sweep)])) + null["null"])
        prior = {code: (BETA[code], -centre) for code in BETA}
        windows = [("0000", 0.0), ("0000", 0.0), ("1111", centre - a), ("1111", centre + a)]
        if all_codes:
            windows += [(code, centre + sign * a) for code in ("0111", "0011", "0001")
                        for sign in (-1, 1)]
        cycles = [(code, delay, charge, step, used and code == "0000")
                  for code, delay, charge, step, used in cycles]
        label = "centre"
        print(f"REFT fell inside the select window in {len(rows)} of the realignments at beta 1 "
              f"about the null; the next run realigns {centre * 1e12:.1f} ps from the null",
              file=sys.stderr)
    if windows:
        try:
            more = planned_run(setup, dict(result, fit=found["fit"], zones=found["zones"]), label,
                               band, vctrl625, windows, null["null"], setup["tau"],
                               1 / found["frequency"], prior)
            extra = analyse(setup, more, args.round_trips, label)
            cycles += [(code, extra["delays"][m], extra["charges"][m], extra["steps"].get(m),
                        extra["inside"].get(m, True)) for m, (code, _) in enumerate(windows)]
        except (BenchError, MeasureError) as error:
            failures.append(f"{label} run: {error}")

    print("cycles (code, delay after R7, net charge, step): " + "; ".join(
        f"{code} {delay * 1e12:.1f} ps {charge * 1e15:.4f} fC "
        + ("" if step is None else f"{step * 1e12:+.2f} ps")
        + ("" if used else " unused")
        for code, delay, charge, step, used in cycles), file=sys.stderr)

    # figures of the null
    figures["vctrl625_v"] = vctrl625
    figures["band"] = band
    figures["f_residue_ppm"] = residue
    figures["null_after_r7_ps"] = null["null"] * 1e12
    figures["pump_current_ua"] = -null["slope"] * 1e6
    figures["null_line_rms_fc"] = null["rms"] * 1e15
    figures["null_line_rms_ps"] = null["rms"] / -null["slope"] * 1e12
    figures["net_charge_fc"] = null_charges[0] * 1e15
    figures["null_cycle_misalignment_ps"] = (null_delays[0] - null["null"]) * 1e12
    figures["ref_tap_delay_ps"] = float(np.nanmean(found["tap"][lead:len(sweep)])) * 1e12
    figures["reft_minus_r7_ps"] = (float(np.nanmean(found["reft_delay"][lead:len(sweep)]))
                                   + null["null"]) * 1e12
    figures["phase_fit_rms_ps"] = found["fit"]["rms"] * 1e12

    # injection response of every code, in time from the detector's null
    response = {}
    for code, delay, _, step, used in cycles:
        if code != "0000" and used:
            response.setdefault(code, []).append((delay - null["null"], step))
    print_response(response)

    # the null that cycles with injection at beta 1 would give, each along the pump's line
    # from its own charge
    injected = [delay - charge / null["slope"] for code, delay, charge, _, _ in cycles
                if code == "1111" and np.isfinite(charge)]
    if injected:
        figures["null_shift_injected_ps"] = (float(np.mean(injected)) - null["null"]) * 1e12
    half_injected = [delay - charge / null["slope"] for code, delay, charge, _, used in half_null
                     if used and np.isfinite(charge)]
    print("cycles at beta 1/2 for the null (delay after R7, net charge): " + "; ".join(
        f"{delay * 1e12:.1f} ps {charge * 1e15:.4f} fC" + ("" if used else " unused")
        for _, delay, charge, _, used in half_null), file=sys.stderr)
    if half_injected:
        figures["null_shift_half_ps"] = (float(np.mean(half_injected)) - null["null"]) * 1e12
    for code, rows in response.items():
        quarter = round(BETA[code] * 4)
        try:
            slope, delta = offset.injection_response(*zip(*rows))
            figures[f"beta_eff_{quarter}"] = slope
            figures[f"neutral_offset_{quarter}_ps"] = delta * 1e12
        except MeasureError as error:
            failures.append(f"response of {code}: {error}")
        if len(rows) >= 3:
            try:
                figures[f"bend_{quarter}_ps"] = offset.response_bend(*zip(*rows)) * 1e12
            except MeasureError as error:
                failures.append(f"bend of {code}: {error}")
    # A code's neutral point lies -offset after the null without injection. From the null with
    # injection at beta 1/2, null_shift_half later, it lies -(offset + shift) after. The loop at
    # beta 1/2 settles where the pump's charge is zero with that injection, and drifts by the
    # beta 1/2 response there, so the offset is beta 1/2's own; beta 1's, which equals it only
    # where the injection is linear in beta, is printed beside it.
    if "neutral_offset_4_ps" in figures:
        figures["offset_no_injection_ps"] = figures["neutral_offset_4_ps"]
    if "null_shift_half_ps" not in figures:
        failures.append("no cycle at beta 1/2 gave the pump's null with injection")
    elif "neutral_offset_2_ps" in figures:
        figures["static_phase_error_ps"] = (figures["neutral_offset_2_ps"]
                                            + figures["null_shift_half_ps"])
        if "neutral_offset_4_ps" in figures:
            figures["offset_beta1_ps"] = (figures["neutral_offset_4_ps"]
                                          + figures["null_shift_half_ps"])
    if "static_phase_error_ps" not in figures:
        # no usable gain, as when the reference lands outside the select window: the step
        # nearest the null over the programmed beta of 1, so the figure still shows the fault
        every = [(delay - null["null"], step) for code, delay, _, step, _ in cycles
                 if code == "1111" and step is not None]
        if every:
            mis, step = min(every, key=lambda row: abs(row[0]))
            figures["static_phase_error_ps"] = (step - mis) * 1e12
            failures.append("static phase error taken over the programmed beta")
    worst = [abs(figures[f"beta_eff_{q}"] - q / 4) for q in range(1, 5)
             if f"beta_eff_{q}" in figures]
    if worst:
        figures["beta_eff_error_max"] = max(worst)

    # select margins over the pair of realignments at beta 1 about the null, the earlier
    # reference and its advancing step giving the smaller of each
    first_event = len(sweep) + len(half_cycles)
    quarters = [edges for m in (first_event, first_event + 1) for edges in found["found"][m][2]]
    data = result["data"]
    reft = crossing(data, "x1.reft", half)
    r7 = crossing(data, "x1.r7", half)
    r7_falls = crossing(data, "x1.r7", half, rising=False)
    r3 = crossing(data, "x1.r3", half)
    try:
        margins = [offset.window_margins(up, down, reft, r7, r7_falls, r3)
                   for up, down in quarters]
        figures["sel_rise_margin_ps"] = min(one["rise"] for one in margins) * 1e12
        figures["sel_fall_margin_ps"] = min(one["fall"] for one in margins) * 1e12
    except MeasureError as error:
        failures.append(f"select margins: {error}")

    failures += print_figures(figures, started)
    figures["printed"] = True

    # checks, after every figure is out
    if abs(residue) > args.residue_ppm:
        failures.append(f"frequency residue {residue:.0f} ppm is over {args.residue_ppm:g} ppm")
    if found["strays"]:
        failures.append("the measuring run read cycles whose R7 rise the divider did not pass")
    if not null["inside"]:
        failures.append(f"no two cycles of opposite charge bracket the null, "
                        f"{null['null'] * 1e12:.1f} ps after R7 on their line")
    if "static_phase_error_ps" not in figures:
        failures.append("no static phase error")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    # figures found before a failure are printed with it
    found = {}
    begun = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    try:
        main(found, begun)
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        if found and "printed" not in found:
            print_figures(found, begun)
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
