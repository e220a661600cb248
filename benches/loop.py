#!/usr/bin/env python3
"""Closed-loop bench: trellis_core locking at beta 0, then realigning at beta 1/2."""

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

CELLS = ("refbuf", "pfd", "cp", "lpf", "bias", "ring", "phbuf", "phbuf_fb", "div", "lockdet", "vcmon", "refmon", "phload")
BEHAVIOURAL = ROOT / "benches" / "behavioural"
CORE = ROOT / "netlist" / "trellis_core.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
EDGE = 100e-12
CONTROL_OHMS = 1e3

# preset band and a first guess of the control voltage of 625 MHz at each corner; the bench
# measures that voltage itself in free-running probes of the core
TUNING = {
    "behavioural": {"tt": (4, 0.85), "ss_hot": (4, 0.85), "ff_cold": (4, 0.85)},
    "transistor": {"tt": (1, 0.74), "ss_hot": (2, 1.01), "ff_cold": (0, 0.70)},
}

# Run A (beta 0) at each corner: its length in us, and the gap of its two judging windows, over
# which the bounds scale so that the drift a microsecond they pass stays that of 1 mV and 1e-4
# over 0.3 us. At ff_cold VCTRL wanders by about 0.6 mV over some 16 reference cycles in lock,
# which scatters the mean periods of 16-cycle windows by about 5e-5, so the windows there span
# 24 cycles. At ss_hot the detector error still drifts by about 30 ps a microsecond after 0.7 us.
# The gap stays 0.3 us at both. When the reference step was read against run A's lock, that
# drift put the model agreement at 28 % from a lock of 0.7 us against 21 % from 1.0 us, and run A
# at ss_hot kept 1.0 us.
# At ff_cold, where the converter's full tail current raised the gain at the lock to 659 MHz/V,
# the two windows' mean periods still lay 5.9e-4 apart after 0.8 us and 1.2e-5 apart after 1.2 us.
SEGMENT_BETA0 = {"tt": 0.6, "ss_hot": 1.0, "ff_cold": 1.2}
SEGMENT_BETA0_OTHERWISE = 1.0
GAP_BETA0 = {"tt": 0.15, "ss_hot": 0.3, "ff_cold": 0.3}
GAP_BETA0_OTHERWISE = 0.3
WINDOW_BETA0 = {"ff_cold": 24}

# Reference cycles of the fine run before its window, until the change of time step and the
# move to the predicted VCTRL have died out. At ss_hot, after 2, 4, 5 and 8 cycles, DJ read
# 7.55, 7.68, 7.71 and 7.73 ps and the spur -46.8, -46.1, -45.9 and -45.5 dBc.
FINE_LEAD = {"tt": 2, "ss_hot": 5, "ff_cold": 5}
FINE_LEAD_OTHERWISE = 5

# The tuning probes read the ring 20 to 46 ns after its cold start, while its bias still settles
# for about 100 ns at ss_hot, so the loop locks away from their 625 MHz point by about this much
# (V), which the preset adds.
LOCK_SHIFT = {"tt": -0.0007, "ss_hot": 0.0042, "ff_cold": -0.0002}

# Smallest move of the second charge probe from the first (V). At ff_cold the net charge of
# 8-cycle windows scatters by about +-0.1 fC about its mean, which falls by about 0.3 fC a mV,
# so probes 0.25 to 0.8 mV apart read charges out of order; 1 mV keeps their order.
CHARGE_MOVE_LEAST_V = 1e-3

# Preset control offset above the expected lock (V). The ring starts fast and early, so the pump
# takes charge from C1 while it removes the phase error. An offset near that charge leaves little
# of the slow tail of the filter's zero, which a 20 mV offset drew out over 0.9 us. The model
# puts the charge at 2.8, 3.9 and 3.0 mV at tt, ss_hot and ff_cold, and run A's waveforms put it
# near 3 mV at tt and 4.4 mV at ss_hot. At ff_cold the lock's own wander hides the tail.
VCTRL_OFFSET = {"tt": 0.0028, "ss_hot": 0.0043, "ff_cold": 0.004}
VCTRL_OFFSET_OTHERWISE = 0.004

# snapshot point: three quarters of a reference cycle after a rising REF_IN edge, where REF_IN is
# flat, the detector and pump are idle and SEL is closed
SNAPSHOT_PHASE = 0.75

# nodes that the decks drive or that a snapshot must not pin
DRIVEN = {"0", "sup", "vdd", "inj3", "inj2", "inj1", "inj0", "rstb"}


class BenchError(Exception):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="",
                        help="cells replaced by benches/behavioural models, comma list or all")
    parser.add_argument("--full", action="store_true",
                        help="beta 1/2 settled on transistors (run B, two windows 1 us apart) and "
                             "its window at the fine step (run C), in place of the fine run")
    parser.add_argument("--band", type=int, help="preset band, 0 to 7")
    parser.add_argument("--vctrl-guess", type=float,
                        help="first probe of the control voltage of 625 MHz in that band")
    parser.add_argument("--tune-step", type=float, default=0.03,
                        help="second probe's control voltage above the first (V)")
    parser.add_argument("--tune-probes", type=int, default=3)
    parser.add_argument("--tune-from-ns", type=float, default=20.0,
                        help="start of the period measurement in a tuning probe")
    parser.add_argument("--tune-periods", type=int, default=16,
                        help="ring periods read in a tuning probe, a whole number of divider "
                             "patterns, before its reference edge")
    parser.add_argument("--vctrl-offset", type=float,
                        help="run A's start above the expected lock (V), default by corner")
    parser.add_argument("--lock-shift", type=float,
                        help="lock above the tuning probes' 625 MHz point (V), default by corner")
    parser.add_argument("--phase-error-ps", type=float, default=150.0,
                        help="first detector comparison, REF_PFD minus FB")
    parser.add_argument("--segment1-us", type=float, help="run A at beta 0, default by corner")
    parser.add_argument("--charge-probes", type=int, default=4,
                        help="most charge probes; the third and later sit at the secant's zero")
    parser.add_argument("--charge-tol-fc", type=float, default=0.1,
                        help="net charge a cycle at which a second or later probe ends the search")
    parser.add_argument("--charge-settle-cycles", type=int, default=8)
    parser.add_argument("--charge-cycles", type=int, default=8)
    parser.add_argument("--first-window-us", type=float, default=0.07,
                        help="start of run B's first judging window")
    parser.add_argument("--window-cycles", type=int, default=16,
                        help="reference cycles of each judging window")
    parser.add_argument("--window-gap-us", type=float, default=1.0)
    parser.add_argument("--fine-lead-cycles", type=int,
                        help="reference cycles at the fine step before its window, default by corner")
    parser.add_argument("--fine-window-cycles", type=int, default=8,
                        help="reference cycles of the window at the fine step")
    parser.add_argument("--fine-cycles", type=int, default=10,
                        help="fewest reference cycles at beta 1/2 in the fine run")
    parser.add_argument("--max-step-ps", type=float, default=32.0,
                        help="50 steps a cycle while settling")
    parser.add_argument("--window-step-ps", type=float, default=7.9,
                        help="200 steps a cycle or more in the fine run and run C")
    parser.add_argument("--step-probe-ns", type=float, default=19.0,
                        help="free-running probes of the fine step's frequency shift")
    parser.add_argument("--step-probe-from-ns", type=float, default=3.0)
    parser.add_argument("--window-gap-beta0-us", type=float,
                        help="gap of the two windows that judge run A, default by corner")
    parser.add_argument("--drift-gap-us", type=float, default=0.3,
                        help="gap over which --settle-vctrl-mv and --period-tol hold in run A; "
                             "a shorter gap scales both, so the drift a microsecond stays")
    parser.add_argument("--settle-vctrl-mv", type=float, default=1.0,
                        help="largest change of VCTRL's window mean in a settled segment")
    parser.add_argument("--period-tol", type=float, default=1e-4,
                        help="largest relative change of the windows' mean period")
    parser.add_argument("--dj-floor-ps", type=float, default=0.5)
    parser.add_argument("--agreement-cycles", type=int, default=25,
                        help="detector comparisons after the reference phase step")
    parser.add_argument("--step-ps", type=float, default=100.0,
                        help="reference phase step from run A's lock, reference later")
    parser.add_argument("--reset-release-ns", type=float, default=20.0,
                        help="divider held in reset while the ring's bias settles")
    parser.add_argument("--dir", help="work folder outside signoff")
    parser.add_argument("--plot", help="PNG of VCTRL and the detector phase error")
    parser.add_argument("--replot", help="work folder of a finished bench to draw --plot from, "
                                         "without simulating")
    parser.add_argument("--run-name", default="schematic")
    return parser.parse_args()


# netlist assembly

def subckt_blocks(text):
    """(name, start, end) of every .subckt ... .ends block in text."""
    blocks = []
    pattern = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for match in pattern.finditer(text):
        blocks.append((match.group(1).lower(), match.start(), match.end()))
    return blocks


def drop_subckts(text, names):
    names = {name.lower() for name in names}
    kept, position = [], 0
    for name, start, end in subckt_blocks(text):
        if name in names:
            kept.append(text[position:start])
            kept.append(f"* {name} replaced by its behavioural model\n")
            position = end
    kept.append(text[position:])
    return "".join(kept)


def subckt_text(text, name):
    for found, start, end in subckt_blocks(text):
        if found == name:
            return text[start:end]
    return None


def inner_nodes(block, ports):
    """Nodes of a subckt other than its ports and ground, from its element lines."""
    lines = []
    for line in block.splitlines()[1:]:
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*") and not stripped.startswith("."):
            lines.append(re.split(r"[*;$]", stripped)[0])
    nodes = set()
    for line in lines:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            nodes.update(plain[:-1])
        elif kind in "rcl":
            nodes.update(tokens[1:3])
        else:
            raise BenchError(f"lpf line {line!r} is not an r, c, l or x element")
    skip = {port.lower() for port in ports} | {"0", "gnd"}
    return sorted(node.lower() for node in nodes if node.lower() not in skip)


def resolve_cells(option):
    if not option:
        return set()
    if option.strip().lower() == "all":
        return set(CELLS)
    cells = {name.strip().lower() for name in option.split(",") if name.strip()}
    unknown = cells - set(CELLS)
    if unknown:
        raise BenchError(f"unknown cells for --behavioural: {', '.join(sorted(unknown))}")
    return cells


def build_inputs(args, workdir, behavioural):
    """Header path, vdd and the netlist copy with the behavioural cells swapped in."""
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        source = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        sys.path.insert(0, str(ROOT / "sizing"))
        import kit
        if args.corner not in kit.CORNERS:
            raise BenchError(f"unknown corner {args.corner}")
        header = workdir / "header.spice"
        header.write_text(kit.header(args.corner))
        vdd = kit.CORNERS[args.corner]["vdd"]
        parts = []
        for cell in CELLS:
            if cell in behavioural:
                continue
            path = ROOT / "netlist" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"{path} is missing; run with --behavioural {cell}")
            parts.append(path.read_text())
        source = "\n".join(parts)

    text = drop_subckts(source, behavioural | {"trellis_core"})
    present = {name for name, _, _ in subckt_blocks(text)}
    missing = [cell for cell in CELLS if cell not in behavioural and cell not in present]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}; swap in --behavioural")
    netlist = workdir / "netlist.spice"
    netlist.write_text(text)
    includes = [BEHAVIOURAL / f"{cell}.spice" for cell in CELLS if cell in behavioural]
    return header, vdd, netlist, text, includes


# deck

def control_source(name, value, vdd, switch_at=None):
    if switch_at is None:
        wave = f"dc {value * vdd:.6g}"
    else:
        wave = f"pwl(0 0 {switch_at:.6e} 0 {switch_at + EDGE:.6e} {vdd:.6g})"
    return (f"v{name} {name}_drv 0 {wave}\n"
            f"r{name} {name}_drv {name} {CONTROL_OHMS:g}\n")


def deck(setup, ref_delay, stop, save, output):
    band = setup["band"]
    vdd = setup["vdd"]
    lines = [
        "* trellisclock closed loop",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
    ]
    lines += [f".include {path}" for path in setup["includes"]]
    lines += [
        f".include {CORE}",
        "",
        "vsup sup 0 {vdd}",
        "* supply current in i(vvdd), positive when delivered",
        "vvdd sup vdd 0",
        "",
        f"vref ref_drv 0 pulse(0 {vdd:.6g} {ref_delay:.6e} {EDGE:g} {EDGE:g} "
        f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
        "rref ref_drv ref_in 50",
        "",
    ]
    injected = int(bool(setup.get("inj_high")))
    released = setup["reset_release"] is None
    controls = [
        ("band2", band >> 2 & 1, None), ("band1", band >> 1 & 1, None), ("band0", band & 1, None),
        ("inj3", 0, None), ("inj2", 0, None),
        ("inj1", injected, setup.get("beta_at")), ("inj0", injected, setup.get("beta_at")),
        ("icp1", 0, None), ("icp0", 1, None), ("hold", 0, None), ("pd", 0, None),
        ("rstb", int(released), setup["reset_release"]),
    ]
    for name, value, switch_at in controls:
        lines.append(control_source(name, value, vdd, switch_at).rstrip())
    lines += [
        "",
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]
    if setup.get("force") is not None:
        node = setup.get("force_node", "vctrl")
        lines += [f"* stiff {node}: its current is the pump's",
                  f"vforce {node} 0 {setup['force']:.6g}", ""]

    if setup.get("ic_lines") is not None:
        lines += setup["ic_lines"]
    else:
        vstart = setup["vctrl_start"]
        if setup.get("force") is None:
            lines.append(f".ic v(vctrl)={vstart:.6g}")
        lines.append(f".ic v(x1.zero)={vstart:.6g}")
        for node in setup["lpf_nodes"]:
            lines.append(f".ic v(x1.xlpf.{node})={vstart:.6g}")
        if setup["kick_ring"]:
            # starting snapshot of a running ring, so it does not sit at its metastable point
            levels = (1, 0, 0, 0, 0, 1, 1, 1)
            for k, level in enumerate(levels):
                lines.append(f".ic v(x1.r{k})={level * vdd:.6g}")
    snapshot = [f"wrnodev {setup['snapshot']}"] if setup.get("snapshot") else []

    # KLU cannot pin a node that only XSPICE inputs touch, as behavioural blocks have, so a
    # snapshot start on them uses the sparse solver
    solver = "sparse" if setup.get("ic_lines") is not None and setup["includes"] else "klu"
    lines += [
        "",
        f".options method=trap {solver}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* twelve digits keep picosecond steps distinct at microsecond times",
        "set numdgt=12",
        f"save {' '.join(save)}",
        f"tran {setup['max_step']:.4e} {stop:.6e} 0 {setup['max_step']:.4e}",
        f"wrdata {output} {' '.join(save)}",
        *snapshot,
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    init = workdir / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.I)
             and "error(s)" not in line.lower()]
    if proc.returncode != 0 or fatal:
        tail = "\n".join(fatal[:10]) or log[-2000:]
        raise BenchError(f"ngspice failed in {workdir}/{name}.sp (exit {proc.returncode}):\n{tail}")
    return cpu


def load(workdir, name, columns, stop):
    data = measure.read_wrdata(workdir / name, columns)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    return data


def first_reference(setup, workdir, phase_error):
    """First FB edge, REF_IN to REF_PFD delay, and the reference delay that puts the first
    comparison phase_error after FB, from a run with the reference late."""
    half = setup["vdd"] / 2
    probe_ref = setup["reset_release"] + 25e-9
    probe_stop = probe_ref + 3e-9
    save = ["v(x1.fb)", "v(x1.ref_pfd)"]
    run_ngspice(workdir, "start", deck(setup, probe_ref, probe_stop, save, "start.txt"))
    data = load(workdir, "start.txt", save, probe_stop)
    fb = measure.crossings(data["time"], data["v(x1.fb)"], half)
    ref = measure.crossings(data["time"], data["v(x1.ref_pfd)"], half)
    fb = fb[fb > setup["reset_release"]]
    if not len(fb) or fb[0] > probe_ref:
        raise BenchError("no FB edge before the probe reference edge; the ring or divider did not start")
    ref = ref[ref > probe_ref]
    if not len(ref):
        raise BenchError("no REF_PFD edge after the probe reference edge")
    refbuf_delay = ref[0] - probe_ref
    ref_delay = fb[0] + phase_error - refbuf_delay
    if ref_delay <= 0:
        raise BenchError("first FB edge comes before the reference can; raise --reset-release-ns")
    return fb[0], refbuf_delay, ref_delay


# figures

def plot(path, title, time, vctrl, ref_edges, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    step = max(1, len(time) // 4000)
    top.plot(time[::step] * 1e6, vctrl[::step], linewidth=0.8)
    top.set_ylabel("VCTRL (V)")
    bottom.plot(ref_edges * 1e6, errors * 1e12, ".", markersize=1.5)
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_runs(path, title, workdir, vdd):
    """Lock transient of a finished bench's run A and its beta 1/2 run (run B, else the fine
    run), drawn one after the other."""
    save = ["v(x1.ref_pfd)", "v(x1.fb)", "v(vctrl)"]
    times, vctrls, refs, errors, offset = [], [], [], [], 0.0
    second = "run_b" if (Path(workdir) / "run_b.txt").exists() else "fine"
    for name in ("run_a", second):
        data = measure.read_wrdata(Path(workdir) / f"{name}.txt", save)
        t = data["time"]
        ref = measure.crossings(t, data["v(x1.ref_pfd)"], vdd / 2)
        fb = measure.crossings(t, data["v(x1.fb)"], vdd / 2)
        error = measure.phase_errors(ref, fb, t_end=t[-1])
        times.append(t + offset)
        vctrls.append(data["v(vctrl)"])
        refs.append(ref[:len(error)] + offset)
        errors.append(error)
        offset += t[-1]
    plot(path, title, np.concatenate(times), np.concatenate(vctrls), np.concatenate(refs),
         np.concatenate(errors))


# snapshot and continuation

def read_snapshot(path):
    """{node: volts} from the .ic lines that ngspice's wrnodev writes."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: unreadable line {line!r}") from None
    if not values:
        raise BenchError(f"{path} holds no .ic line")
    return values


def snapshot_lines(values, replace=None, drop=()):
    """.ic lines of a snapshot with driven and internal device nodes and the nodes of `drop`
    left out, and the nodes of `replace` set to its values."""
    replace = {node.lower(): value for node, value in (replace or {}).items()}
    lines = []
    for node, value in values.items():
        if node in replace or node in drop or "#" in node or node in DRIVEN or node.endswith("_drv"):
            continue
        if not math.isfinite(value):
            raise BenchError(f"snapshot node {node} is at {value:g} V")
        lines.append(f".ic v({node})={value:.9g}")
    if "x1.r7" not in values:
        raise BenchError("the snapshot has no ring node x1.r7")
    lines += [f".ic v({node})={value:.9g}" for node, value in replace.items()]
    return lines


def filter_nodes(values, vctrl, c1):
    """Snapshot values of the filter at a new VCTRL and C1.

    The filter's inner nodes move with C1, so its resistor and capacitor bodies keep the
    small drops they had."""
    shift = c1 - values["x1.zero"]
    moved = {node: value + shift for node, value in values.items() if node.startswith("x1.xlpf.")}
    moved["x1.zero"] = c1
    if vctrl is not None:
        moved["vctrl"] = vctrl
    return moved


def split_time(ref_delay, cycles, phase=SNAPSHOT_PHASE):
    """End of a run `phase` of a reference cycle after the middle of REF_IN's rising edge
    number `cycles`."""
    return ref_delay + cycles * T_REF + EDGE / 2 + phase * T_REF


def continued_delay(ref_delay, split):
    """Pulse delay of a run that starts at `split` and keeps the reference's edges in phase."""
    delay = (ref_delay - split) % T_REF
    return delay if delay > EDGE else delay + T_REF


def charge_zero(points):
    """Control voltage of zero net pump charge, on the line through the two points nearest it.

    points are (vctrl, charge per reference cycle). The charge must fall as VCTRL rises: a
    faster ring comes early and the detector pumps down."""
    points = sorted(points)
    if len(points) < 2:
        raise BenchError("two charge probes are needed")
    v = np.array([p[0] for p in points])
    q = np.array([p[1] for p in points])
    if np.any(np.diff(v) <= 0) or np.any(np.diff(q) >= 0):
        raise BenchError(f"net charge does not fall as VCTRL rises: {points}")
    if q[0] > 0 > q[-1]:
        i = int(np.flatnonzero(q <= 0)[0]) - 1
    elif q[-1] >= 0:
        i = len(v) - 2
    else:
        i = 0
    return float(v[i] - q[i] * (v[i + 1] - v[i]) / (q[i + 1] - q[i]))


def charge_line_zero(points):
    """Control voltage where the least-squares line through every (vctrl, charge) point crosses
    zero, for probes whose charge wanders by more than their spacing asks for. The line must
    fall."""
    if len(points) < 2:
        raise BenchError("two charge probes are needed")
    v = np.array([p[0] for p in points], dtype=float)
    q = np.array([p[1] for p in points], dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(q))) or np.ptp(v) == 0:
        raise BenchError(f"charge probes give no line: {points}")
    slope, intercept = np.polyfit(v - v.mean(), q, 1)
    if slope >= 0:
        raise BenchError(f"net charge does not fall as VCTRL rises: {points}")
    return float(v.mean() - intercept / slope)


def charge_slope_zero(points, slope):
    """Control voltage of zero net charge from every probe with the fit's slope: the mean of each
    probe's own zero, v - q / slope, for probes whose scatter hides the slope between them."""
    if not points or not slope < 0:
        raise BenchError(f"no falling charge slope for the probes {points}")
    return float(np.mean([v - q / slope for v, q in points]))


def charge_estimate(points, slope=None):
    """Zero of the net charge, and where it comes from: "secant" where the charge falls
    monotonically over the probes, else "line" through every probe where that line falls, else
    "slope", the fit's slope through every probe."""
    try:
        return charge_zero(points), "secant"
    except BenchError:
        pass
    try:
        return charge_line_zero(points), "line"
    except BenchError:
        if slope is None:
            raise
    return charge_slope_zero(points, slope), "slope"


# probes

def free_frequency(setup, workdir, name, vctrl, stop, start, ref_delay=None, minimum=10,
                   **options):
    """Ring frequency with VCTRL forced, from PH0's mean period after `start`.

    Without ref_delay the reference comes only in the run's last 3 ns; options go into the
    deck's setup, as a snapshot start or another time step."""
    run = dict(setup, force=vctrl, vctrl_start=vctrl, **options)
    save = ["v(ph0)"]
    delay = stop - 3e-9 if ref_delay is None else ref_delay
    cpu = run_ngspice(workdir, name, deck(run, delay, stop, save, f"{name}.txt"))
    data = load(workdir, f"{name}.txt", save, stop)
    edges = measure.crossings(data["time"], data["v(ph0)"], setup["vdd"] / 2)
    edges = edges[edges >= start]
    if len(edges) < minimum:
        raise BenchError(f"{name}: {len(edges)} PH0 edges after {start:.3e} s at {vctrl:.4f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0]), cpu


def tune(setup, workdir, guess, step, probes, stop, start):
    """Measured (vctrl, frequency) points and the control voltage of 625 MHz in the preset band.

    The second probe is `step` above the first and every further one sits at the secant's
    estimate, until the estimate lies within a quarter step of a probe."""
    points, cpu = [], 0.0
    target = 4 * F_REF
    v = guess
    for k in range(probes):
        f, used = free_frequency(setup, workdir, f"tune{k}", v, stop, start)
        cpu += used
        points.append((v, f))
        print(f"tuning probe {k}: {v:.4f} V, {f / 1e6:.3f} MHz", file=sys.stderr)
        if len(points) < 2:
            v = guess + step
            continue
        v1, f1 = min(points, key=lambda p: abs(p[1] - target))
        estimate = v1 + (target - f1) / tuning_slope(points, target)
        if min(abs(estimate - p[0]) for p in points) < abs(step) / 4 or k == probes - 1:
            return sorted(points), estimate, cpu
        v = estimate
    raise BenchError("tuning needs two or more probes")


def tuning_probe(setup, workdir, name, vctrl, start, periods):
    """Frequency, first FB edge and REF_IN to REF_PFD delay of run A's start at another VCTRL.

    The core starts as run A does, VCTRL on the filter from vctrl, and PH0 is read over
    `periods` periods after `start`, before the reference's first edge arrives. Until then
    REFOK holds the pump off and VCTRL stays where it started, which the probe checks. The
    first FB edge after the divider's release and the reference's delay through refbuf and the
    replica stages place run A's first reference edge to within a few ps."""
    probe_ref = start + (periods + 2) / (4 * F_REF)
    stop = probe_ref + 2.5e-9
    run = dict(setup, vctrl_start=vctrl)
    save = ["v(ph0)", "v(x1.fb)", "v(x1.ref_pfd)", "v(vctrl)"]
    cpu = run_ngspice(workdir, name, deck(run, probe_ref, stop, save, f"{name}.txt"))
    data = load(workdir, f"{name}.txt", save, stop)
    half = setup["vdd"] / 2
    t = data["time"]
    ph0 = measure.crossings(t, data["v(ph0)"], half)
    fb = measure.crossings(t, data["v(x1.fb)"], half)
    ref = measure.crossings(t, data["v(x1.ref_pfd)"], half)
    edges = ph0[(ph0 >= start) & (ph0 <= probe_ref)]
    if len(edges) < periods + 1:
        raise BenchError(f"{name}: {len(edges)} PH0 edges between {start:.3e} and {probe_ref:.3e} s "
                         f"at {vctrl:.4f} V, {periods + 1} are needed")
    edges = edges[:periods + 1]
    held = measure.net_charge(t, data["v(vctrl)"], edges[0], edges[-1]) / (edges[-1] - edges[0])
    if abs(held - vctrl) > 0.1e-3:
        raise BenchError(f"{name}: VCTRL moved to {held:.5f} V from {vctrl:.5f} V before the "
                         "reference came")
    fb = fb[fb > setup["reset_release"]]
    if not len(fb) or fb[0] > probe_ref:
        raise BenchError(f"{name}: no FB edge before the reference; the ring or divider did not start")
    ref = ref[ref > probe_ref]
    if not len(ref):
        raise BenchError(f"{name}: no REF_PFD edge after the reference edge")
    found = dict(vctrl=vctrl, frequency=periods / (edges[-1] - edges[0]), first_fb=float(fb[0]),
                 ring_edges=int(np.sum(ph0 < fb[0])), refbuf_delay=float(ref[0] - probe_ref))
    return found, cpu


def tune_start(setup, workdir, guess, step, probes, start, periods):
    """Tuning probes and the control voltage of 625 MHz in the preset band.

    The second probe is `step` above the first and every further one sits at the secant's
    estimate, until the estimate lies within a quarter step of a probe."""
    found, cpu = [], 0.0
    target = 4 * F_REF
    v = guess
    for k in range(probes):
        probe, used = tuning_probe(setup, workdir, f"tune{k}", v, start, periods)
        cpu += used
        found.append(probe)
        print(f"tuning probe {k}: {v:.4f} V, {probe['frequency'] / 1e6:.3f} MHz, first FB edge "
              f"{probe['first_fb'] * 1e9:.4f} ns after {probe['ring_edges']} PH0 edges, REF_IN to "
              f"REF_PFD {probe['refbuf_delay'] * 1e12:.1f} ps", file=sys.stderr)
        points = [(p["vctrl"], p["frequency"]) for p in found]
        if len(points) < 2:
            v = guess + step
            continue
        v1, f1 = min(points, key=lambda p: abs(p[1] - target))
        estimate = v1 + (target - f1) / tuning_slope(points, target)
        if min(abs(estimate - p[0]) for p in points) < abs(step) / 4 or k == probes - 1:
            return sorted(found, key=lambda p: p["vctrl"]), estimate, cpu
        v = estimate
    raise BenchError("tuning needs two or more probes")


def start_from_probes(probes, vctrl, phase_error):
    """First FB edge, REF_IN to REF_PFD delay and the reference delay that puts run A's first
    comparison phase_error after FB, from the two tuning probes nearest vctrl.

    Both follow the ring's phase since its cold start, which is linear in VCTRL over a probe's
    step. None when the two probes' first FB edges end different counts of ring edges, since the
    divider then started on another ring edge in one of them."""
    if len(probes) < 2:
        raise BenchError("two tuning probes are needed to place the first reference edge")
    one, two = sorted(sorted(probes, key=lambda p: abs(p["vctrl"] - vctrl))[:2],
                      key=lambda p: p["vctrl"])
    if one["ring_edges"] != two["ring_edges"] or one["vctrl"] == two["vctrl"]:
        return None
    share = (vctrl - one["vctrl"]) / (two["vctrl"] - one["vctrl"])
    first_fb = one["first_fb"] + share * (two["first_fb"] - one["first_fb"])
    refbuf_delay = one["refbuf_delay"] + share * (two["refbuf_delay"] - one["refbuf_delay"])
    ref_delay = first_fb + phase_error - refbuf_delay
    if ref_delay <= 0:
        raise BenchError("first FB edge comes before the reference can; raise --reset-release-ns")
    return first_fb, refbuf_delay, ref_delay


def pump_charge(setup, workdir, name, ic_lines, vctrl, settle_cycles, cycles):
    """Net pump charge per reference cycle with C1's node forced, INJ at beta 1/2 and the
    realignment settled, from the forcing source's current over whole reference cycles.

    A stiff VCTRL hid the pump's pulses through R1, which move the ring's phase in the loop, and
    put the zero 2 to 4 mV above the closed loop's VCTRL. With C1 held, VCTRL rides on R1 and C2
    as in the loop."""
    stop = (settle_cycles + cycles) * T_REF
    run = dict(setup, force=vctrl, force_node="x1.zero", ic_lines=ic_lines, inj_high=True,
               reset_release=None, kick_ring=False)
    save = ["i(vforce)", "v(x1.ref_pfd)", "v(x1.fb)"]
    cpu = run_ngspice(workdir, name, deck(run, setup["continued_delay"], stop, save, f"{name}.txt"))
    data = load(workdir, f"{name}.txt", save, stop)
    t = data["time"]
    charge = measure.net_charge(t, data["i(vforce)"], settle_cycles * T_REF, stop) / cycles
    half = setup["vdd"] / 2
    ref = measure.crossings(t, data["v(x1.ref_pfd)"], half)
    fb = measure.crossings(t, data["v(x1.fb)"], half)
    try:
        error = float(np.mean(measure.phase_errors(ref[ref > settle_cycles * T_REF], fb, t_end=stop)))
    except MeasureError:
        error = math.nan
    return charge, error, cpu


def start_probe(setup, workdir, ref_delay, phase_error):
    """Run A's own start to just past its first comparison, and the reference delay that
    corrects that comparison to phase_error.

    At ff_cold the reference's first edge moves the next FB edge by about 5 ps, and REF_IN to
    REF_PFD read at another moment differed by up to 4 ps, so neither a probe with the reference
    late nor the tuning probes place the first comparison within a few ps."""
    half = setup["vdd"] / 2
    stop = ref_delay + 3e-9
    save = ["v(x1.fb)", "v(x1.ref_pfd)"]
    cpu = run_ngspice(workdir, "start", deck(setup, ref_delay, stop, save, "start.txt"))
    data = load(workdir, "start.txt", save, stop)
    fb = measure.crossings(data["time"], data["v(x1.fb)"], half)
    ref = measure.crossings(data["time"], data["v(x1.ref_pfd)"], half)
    ref = ref[ref > ref_delay]
    if not len(ref):
        raise BenchError("start probe: no REF_PFD edge after the reference edge")
    if not len(fb):
        raise BenchError("start probe: no FB edge")
    nearest = fb[np.argmin(np.abs(fb - ref[0]))]
    if abs(nearest - ref[0]) > T_REF / 2:
        raise BenchError("start probe: no FB edge within half a period of the first REF_PFD edge")
    first = float(ref[0] - nearest)
    return ref_delay + phase_error - first, first, stop, cpu


def charge_slope(fit, band, vctrl, beta_code=2):
    """Net pump charge a cycle per volt of C1 near the beta-code operating point, from the fit.

    Realignment holds the ring's error at the drift a cycle over beta, which the pump turns into
    charge, and the pump's mean current through R1 moves VCTRL away from C1 by q R1 / T."""
    frequency = fit.frequency(vctrl, band)
    drift = fit.n * fit.gain(vctrl, band) / frequency ** 2
    slope = -fit.icp(1) * drift / fit.beta_eff[beta_code]
    return slope / (1 + abs(slope) * fit.r1 / fit.t_ref)


def step_shift(setup, workdir, ic_lines, vctrl, steps, stop, start):
    """Ring frequency at each time step of `steps`, free-running from run A's lock with VCTRL
    held at vctrl, from PH0's mean period after `start`.

    The trapezoidal rule runs the ring slower at 32 ps steps than at 8 ps, so a loop settled at
    the coarse step holds a VCTRL a little above that of the fine step."""
    found, cpu = {}, 0.0
    for step in steps:
        found[step], used = free_frequency(
            setup, workdir, f"stepshift{round(step * 1e12)}", vctrl, stop, start,
            ref_delay=setup["continued_delay"], minimum=6, ic_lines=ic_lines,
            reset_release=None, kick_ring=False, max_step=step)
        cpu += used
    return found, cpu


def tuning_slope(points, target=4 * F_REF):
    """Gain in Hz/V between the two tuning probes nearest the target frequency."""
    (v1, f1), (v2, f2) = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    if v1 == v2 or f1 == f2:
        raise BenchError("the tuning probes give no gain")
    return (f2 - f1) / (v2 - v1)


def model_fit(corner, band, points, workdir=None):
    """The model's fit of the corner from its own filter, pump and lag decks, with the preset
    band's tuning measured here."""
    sys.path.insert(0, str(ROOT))
    from model import fit as fitting, operating
    folder = Path(workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="loop_fit_"))
    try:
        fit = fitting.agreement_fit(corner, folder / "fit", band, points)
    except fitting.FitError as error:
        raise BenchError(f"model fit: {error}") from error
    print(f"model fit: {fit.source}", file=sys.stderr)
    print(f"fit_icp_unit_ua = {fit.icp_unit * 1e6:.6g}")
    print(f"fit_lag_delay_ns = {fitting.lag_delay(fit) * 1e9:.6g}")
    print(f"fit_r1_kohm = {fit.r1 / 1e3:.6g}")
    print(f"fit_c1_pf = {fit.c1 * 1e12:.6g}")
    print(f"fit_c2_pf = {fit.c2 * 1e12:.6g}", flush=True)
    return fit, operating


# figures

def aligned_end(edges, t_end):
    """End of the judging windows, a quarter ring period after the last PH0 edge before t_end.

    A window of whole reference cycles and an eighth that ends there holds 65 edges, so its
    mean period spans 64 periods and counts no period of the pattern that injection repeats
    every four periods twice. A window of 64 edges is biased by up to DJ / 63."""
    quarter = T_REF / 16
    before = edges[edges <= t_end - quarter]
    if not len(before):
        raise MeasureError(f"no PH0 edge before {t_end:.6e} s")
    return float(before[-1] + quarter)


def agreement(measured, modelled):
    """Largest difference of the model's detector errors from the measured ones after a step, in
    per cent of the first measured error, and the cycle where it falls."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise BenchError(f"{measured.size} measured against {modelled.size} modelled errors")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise BenchError("a detector error of the step response is not finite")
    if measured[0] == 0:
        raise BenchError("the step response starts at zero error")
    difference = np.abs(modelled - measured)
    return float(difference.max() / abs(measured[0]) * 100), float(np.argmax(difference))


def whole_cycles(seconds):
    return max(1, round(seconds / T_REF)) * T_REF


def judge(failures, label, t, vctrl, edges, begin, end, width, gap, args, dj_tol, vctrl_tol=None,
          period_tol=None):
    vctrl_tol = args.settle_vctrl_mv * 1e-3 if vctrl_tol is None else vctrl_tol
    period_tol = args.period_tol if period_tol is None else period_tol
    try:
        found = measure.settling(t, vctrl, edges, begin, end, width, gap, vctrl_tol,
                                 period_tol=period_tol, dj_tol=dj_tol,
                                 dj_floor=args.dj_floor_ps * 1e-12)
    except MeasureError as error:
        failures.append(f"{label} segment cannot be judged: {error}")
        return None
    if not found["settled"]:
        windows = found["windows"]
        failures.append(f"{label} segment UNSETTLED: VCTRL window means span "
                        f"{found['vctrl_span'] * 1e3:.2f} mV against {vctrl_tol * 1e3:.2f} mV, "
                        f"period {windows['period_difference']:.2e} apart against "
                        f"{period_tol:.2e}, DJ "
                        f"{windows['first']['dj_pp'] * 1e12:.2f} and "
                        f"{windows['second']['dj_pp'] * 1e12:.2f} ps")
    return found


def settling_figures(name, found):
    windows = found["windows"]
    return {
        f"settled_{name}": float(found["settled"]),
        f"settle_{name}_us": found["settle_time"] * 1e6,
        f"vctrl_span_{name}_mv": found["vctrl_span"] * 1e3,
        f"period_change_{name}_pct": windows["period_difference"] * 100,
        f"dj_first_window_{name}_ps": windows["first"]["dj_pp"] * 1e12,
        f"dj_second_window_{name}_ps": windows["second"]["dj_pp"] * 1e12,
    }


def flush(figures, failures, printed):
    """Print the figures not yet printed, so a later run that fails leaves them behind."""
    for name, value in figures.items():
        if name in printed:
            continue
        printed.add(name)
        if not np.isfinite(value):
            failures.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}", flush=True)


def attempt(failures, label, function, *arguments, **options):
    try:
        return function(*arguments, **options)
    except (MeasureError, BenchError, ValueError) as error:
        failures.append(f"{label}: {error}")
        return None


def charge_search(args, setup, workdir, snapshot, slope, vctrl_a, runs):
    """(vctrl, charge a cycle) of each charge probe.

    The first probe holds C1 at run A's VCTRL and the second one moves from it along slope, the
    fit's net charge a cycle per volt, so the second lands near the zero. Each later one sits at the secant's zero, or at
    the zero of the line through every probe where the charge wandered by more than the probes'
    spacing. The search ends after the second probe once any probe's charge lies within the
    tolerance."""
    if args.charge_probes < 2:
        raise BenchError("two charge probes are needed")
    stop = (args.charge_settle_cycles + args.charge_cycles) * T_REF
    least, most = CHARGE_MOVE_LEAST_V, 20e-3
    charges = []
    for k in range(args.charge_probes):
        if k == 0:
            v = vctrl_a
        elif k == 1:
            move = -charges[0][1] / slope
            v = vctrl_a + math.copysign(min(max(abs(move), least), most), move)
        else:
            v, _ = charge_estimate(charges, slope)
        held = filter_nodes(snapshot, v, v)
        del held["x1.zero"]
        probe_ic = snapshot_lines(snapshot, held, drop=("x1.zero",))
        charge, error, used = pump_charge(setup, workdir, f"charge{k}", probe_ic, v,
                                          args.charge_settle_cycles, args.charge_cycles)
        runs.add("charge", stop, used)
        charges.append((v, charge))
        print(f"charge probe {k}: {v:.5f} V, {charge * 1e15:.4f} fC a cycle, detector error "
              f"{error * 1e12:.1f} ps", file=sys.stderr)
        if k >= 1 and min(abs(q) for _, q in charges) < args.charge_tol_fc * 1e-15:
            break
    return charges


def fine_run(args, setup, workdir, snapshot, ref_delay, predicted, shift_v, runs, figures,
             failures):
    """Beta 1/2 on transistors at the fine step, started in lock from run A's snapshot with
    VCTRL and C1 at the model's operating point moved by the fine step's shift. Its figures go
    into figures, and its lock error is returned in a list."""
    half = setup["vdd"] / 2
    cycles = max(args.fine_lead_cycles + args.fine_window_cycles, args.fine_cycles)
    stop = cycles * T_REF + T_REF / 8 + T_REF / 4
    start_vctrl = predicted["vctrl"] + shift_v
    moved = filter_nodes(snapshot, start_vctrl, predicted["v_c1"] + shift_v)
    save = ["v(x1.ref_pfd)", "v(x1.fb)", "v(ph0)", "v(x1.r0)", "v(x1.r7)", "v(x1.reft)",
            "v(vctrl)", "i(vvdd)"]
    run = dict(setup, ic_lines=snapshot_lines(snapshot, moved), inj_high=True, reset_release=None,
               kick_ring=False, max_step=args.window_step_ps * 1e-12)
    runs.add("fine", stop, run_ngspice(workdir, "fine", deck(run, ref_delay, stop, save, "fine.txt")))
    data = load(workdir, "fine.txt", save, stop)
    t = data["time"]
    edges = {name: measure.crossings(t, data[f"v({name})"], half)
             for name in ("x1.ref_pfd", "x1.fb", "ph0", "x1.r0", "x1.r7", "x1.reft")}
    ref, fb, ph0 = edges["x1.ref_pfd"], edges["x1.fb"], edges["ph0"]

    end = aligned_end(ph0, stop)
    second = end - args.fine_window_cycles * T_REF - T_REF / 8
    stats = attempt(failures, "fine window", measure.window_stats, ph0, second, end)
    if stats is not None:
        figures["dj_pp_ps"] = stats["dj_pp"] * 1e12
        figures["period_fine_ps"] = stats["mean_period"] * 1e12
    spur = attempt(failures, "spur", measure.spur_dbc, ph0[(ph0 >= second) & (ph0 <= end)], F_REF)
    if spur is not None:
        figures["spur_dbc"] = spur
    power = attempt(failures, "power", measure.mean_power, t, data["i(vvdd)"], setup["vdd"],
                    second, end)
    if power is not None:
        figures["power_mw"] = power * 1e3
    vctrl = measure.net_charge(t, data["v(vctrl)"], second, end) / (end - second)
    figures["vctrl_fine_drift_mv"] = (vctrl - start_vctrl) * 1e3

    # count: every reference cycle holds four ring periods, and FB pairs with REF one to one
    errors = attempt(failures, "fine run detector errors", measure.phase_errors, ref, fb, t_end=stop)
    lock = None
    if errors is not None:
        figures["fine_cycles"] = len(errors)
        if len(errors) < args.fine_cycles:
            failures.append(f"the fine run holds {len(errors)} reference cycles, under "
                            f"{args.fine_cycles}")
        window = errors[ref[:len(errors)] >= second]
        if len(window):
            lock = float(np.max(np.abs(window)))
            figures["lock_error_fine_ps"] = lock * 1e12
        else:
            failures.append("the fine run has no detector comparison in its window")
    counts = attempt(failures, "fine run periods", measure.periods_per_cycle, ref, ph0)
    if counts is not None:
        figures["fine_periods_min"] = int(counts.min())
        figures["fine_periods_max"] = int(counts.max())
        if np.any(counts != 4):
            failures.append(f"reference cycles of the fine run hold {counts.tolist()} ring periods")
    pairs = attempt(failures, "fine run pairing", measure.feedback_per_reference, ref, fb, t_end=stop)
    if pairs is not None:
        figures["fine_unpaired_references"] = int(np.sum(pairs != 1))
        if np.any(pairs != 1):
            failures.append(f"REF_PFD edges of the fine run have {pairs.tolist()} FB edges")

    # Correction: injection moves stage 0's edge toward the reference, so its step falls as the
    # misalignment at the mux rises, and the detector error dies down rather than growing. The
    # step's sign alone is no test, because the mux leaves alone a misalignment of a few ps
    # (about -4 ps at ff_cold, where the ring settles near it and steps by 0.1 ps).
    steps = attempt(failures, "fine run injection steps", measure.injection_steps,
                    edges["x1.reft"], edges["x1.r7"], edges["x1.r0"])
    if steps is not None:
        misalignment, step = steps["misalignment"], steps["step"]
        figures["fine_misalignment_min_ps"] = float(misalignment.min()) * 1e12
        figures["fine_misalignment_max_ps"] = float(misalignment.max()) * 1e12
        figures["fine_step_min_ps"] = float(step.min()) * 1e12
        figures["fine_step_max_ps"] = float(step.max()) * 1e12
        if len(step) < args.fine_cycles:
            failures.append(f"the fine run holds {len(step)} injected cycles, under "
                            f"{args.fine_cycles}")
        response = attempt(failures, "fine run injection gain", measure.realignment_gain,
                           misalignment, step)
        if response is not None:
            figures["fine_injection_gain"] = response["gain"]
            figures["fine_neutral_misalignment_ps"] = response["neutral"] * 1e12
            if not 0 < response["gain"] < 2:
                failures.append(f"injection gain {response['gain']:.3f} in the fine run, so the "
                                "ring's steps do not pull it toward the reference")
    if errors is not None and len(errors) >= 2:
        half_run = len(errors) // 2
        early = float(np.max(np.abs(errors[:half_run])))
        late = float(np.max(np.abs(errors[half_run:])))
        figures["fine_error_first_half_ps"] = early * 1e12
        figures["fine_error_last_half_ps"] = late * 1e12
        if late > early + args.dj_floor_ps * 1e-12:
            failures.append(f"the fine run's detector error grows from {early * 1e12:.2f} to "
                            f"{late * 1e12:.2f} ps")
    return [lock]


def full_beta_half(args, setup, workdir, snapshot, continued, predicted, shift_v, runs, figures,
                   failures, printed):
    """Run B, beta 1/2 from run A's snapshot at the settling step judged on two windows
    `--window-gap-us` apart, and run C, its window at the fine step. Returns their lock errors."""
    half = setup["vdd"] / 2
    width = args.window_cycles * T_REF + T_REF / 8
    save = ["v(x1.ref_pfd)", "v(x1.fb)", "v(ph0)", "v(x1.reft)", "v(x1.r7)", "v(vctrl)", "i(vvdd)"]
    gap = whole_cycles(args.window_gap_us * 1e-6)
    cycles_b = math.ceil((args.first_window_us * 1e-6 + gap + width - continued - EDGE / 2
                          - SNAPSHOT_PHASE * T_REF) / T_REF)
    stop_b = split_time(continued, cycles_b)
    replace = filter_nodes(snapshot, predicted["vctrl"], predicted["v_c1"])
    run_b = dict(setup, ic_lines=snapshot_lines(snapshot, replace), snapshot="run_b.ic",
                 inj_high=True, reset_release=None, kick_ring=False)
    runs.add("run_b", stop_b, run_ngspice(workdir, "run_b", deck(run_b, continued, stop_b, save,
                                                                   "run_b.txt")))
    data_b = load(workdir, "run_b.txt", save, stop_b)
    snapshot_b = read_snapshot(workdir / "run_b.ic")
    t_b = data_b["time"]
    ref_b = measure.crossings(t_b, data_b["v(x1.ref_pfd)"], half)
    fb_b = measure.crossings(t_b, data_b["v(x1.fb)"], half)
    ph0_b = measure.crossings(t_b, data_b["v(ph0)"], half)

    end_b = aligned_end(ph0_b, stop_b)
    found_b = judge(failures, "beta 1/2", t_b, data_b["v(vctrl)"], ph0_b, 0.0, end_b, width, gap,
                    args, 0.05)
    lock_b = attempt(failures, "beta 1/2 lock error", measure.lock_error, ref_b, fb_b, 32, t_end=stop_b)
    vctrl_b = measure.net_charge(t_b, data_b["v(vctrl)"], end_b - width, end_b) / width
    figures["vctrl_settled_v"] = vctrl_b
    figures["vctrl_prediction_error_mv"] = (vctrl_b - predicted["vctrl"]) * 1e3
    if found_b is not None:
        figures.update(settling_figures("beta_half", found_b))
    flush(figures, failures, printed)

    # run C: the window at the fine step, from run B's end with VCTRL and C1 moved by the fine
    # step's frequency shift, so the loop need not follow a step change of the simulator inside
    # the window. With a step of exactly 8 ps, a time point fell 1e-23 s before the break at the
    # end of a reference edge and ngspice stopped there at every corner, so the step is 7.9 ps.
    continued_c = continued_delay(continued, stop_b)
    stop_c = (args.fine_lead_cycles + args.fine_window_cycles) * T_REF + T_REF / 8 + T_REF / 4
    moved = filter_nodes(snapshot_b, snapshot_b["vctrl"] + shift_v, snapshot_b["x1.zero"] + shift_v)
    run_c = dict(setup, ic_lines=snapshot_lines(snapshot_b, moved), inj_high=True,
                 reset_release=None, kick_ring=False, max_step=args.window_step_ps * 1e-12)
    runs.add("run_c", stop_c, run_ngspice(workdir, "run_c", deck(run_c, continued_c, stop_c, save,
                                                                   "run_c.txt")))
    data_c = load(workdir, "run_c.txt", save, stop_c)
    t_c = data_c["time"]
    ref_c = measure.crossings(t_c, data_c["v(x1.ref_pfd)"], half)
    fb_c = measure.crossings(t_c, data_c["v(x1.fb)"], half)
    ph0_c = measure.crossings(t_c, data_c["v(ph0)"], half)
    end_c = aligned_end(ph0_c, stop_c)
    second = end_c - args.fine_window_cycles * T_REF - T_REF / 8
    stats = attempt(failures, "beta 1/2 fine window", measure.window_stats, ph0_c, second, end_c)
    if stats is not None:
        figures["dj_pp_ps"] = stats["dj_pp"] * 1e12
        figures["period_fine_ps"] = stats["mean_period"] * 1e12
    spur = attempt(failures, "spur", measure.spur_dbc, ph0_c[(ph0_c >= second) & (ph0_c <= end_c)],
                   F_REF)
    if spur is not None:
        figures["spur_dbc"] = spur
    power = attempt(failures, "power", measure.mean_power, t_c, data_c["i(vvdd)"], setup["vdd"],
                    second, end_c)
    if power is not None:
        figures["power_mw"] = power * 1e3
    vctrl_c = measure.net_charge(t_c, data_c["v(vctrl)"], second, end_c) / (end_c - second)
    figures["vctrl_fine_drift_mv"] = (vctrl_c - vctrl_b - shift_v) * 1e3
    errors_c = attempt(failures, "beta 1/2 fine window errors", measure.phase_errors,
                       ref_c[ref_c >= second], fb_c, t_end=end_c)
    lock_c = None
    if errors_c is not None:
        lock_c = float(np.max(np.abs(errors_c)))
        figures["lock_error_fine_ps"] = lock_c * 1e12
    return [lock_b, lock_c]


class Runs:
    """Simulated time and CPU of each group of ngspice runs."""

    def __init__(self):
        self.simulated, self.cpu = {}, {}

    def add(self, name, simulated, cpu):
        self.simulated[name] = self.simulated.get(name, 0.0) + simulated
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu

    def figures(self):
        found = {}
        for name in self.cpu:
            found[f"{name}_sim_ns"] = self.simulated[name] * 1e9
            found[f"{name}_cpu_s"] = self.cpu[name]
        return found


def main():
    args = parse_args()
    if args.fine_lead_cycles is None:
        # run C starts from run B's settled end and keeps its five cycles
        args.fine_lead_cycles = 5 if args.full else FINE_LEAD.get(args.corner, FINE_LEAD_OTHERWISE)
    if args.replot:
        if not args.plot:
            raise BenchError("--replot needs --plot")
        sys.path.insert(0, str(ROOT / "sizing"))
        import kit
        plot_runs(args.plot, f"Loop lock transient ({args.run_name}, {args.corner})", args.replot,
                  kit.CORNERS[args.corner]["vdd"])
        return
    behavioural = resolve_cells(args.behavioural)

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir).resolve()
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"loop_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)

    header, vdd, netlist, netlist_text, includes = build_inputs(args, workdir, behavioural)

    ring_kind = "behavioural" if "ring" in behavioural else "transistor"
    known = TUNING[ring_kind].get(args.corner)
    band = args.band if args.band is not None else (known[0] if known else None)
    guess = args.vctrl_guess if args.vctrl_guess is not None else (known[1] if known else None)
    if band is None or guess is None:
        raise BenchError(f"no tuning of the {ring_kind} ring at {args.corner}; "
                         "give --band and --vctrl-guess")
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is outside 0 to 7")

    if "lpf" in behavioural:
        lpf_nodes = []
    else:
        lpf_nodes = inner_nodes(subckt_text(netlist_text, "lpf"), ["vctrl", "zero", "vss"])

    setup = dict(header=header, netlist=netlist, includes=includes, vdd=vdd, band=band,
                 vctrl_start=guess, lpf_nodes=lpf_nodes,
                 kick_ring="ring" not in behavioural, max_step=args.max_step_ps * 1e-12,
                 reset_release=args.reset_release_ns * 1e-9)
    half = vdd / 2
    runs = Runs()
    failures = []
    figures = {}
    printed = set()

    # tuning probes: the control voltage of 625 MHz, and where run A's first reference edge goes
    start = args.tune_from_ns * 1e-9
    probes, vctrl625, cpu = tune_start(setup, workdir, guess, args.tune_step, args.tune_probes,
                                       start, args.tune_periods)
    runs.add("tune", len(probes) * (start + (args.tune_periods + 2) / (4 * F_REF) + 2.5e-9), cpu)
    points = [(p["vctrl"], p["frequency"]) for p in probes]
    figures["vctrl_625_v"] = vctrl625
    flush(figures, failures, printed)
    if not 0.5 <= vctrl625 <= 1.2:
        raise BenchError(f"625 MHz needs {vctrl625:.3f} V in band {band}, outside 0.5 to 1.2 V; "
                         "give another --band")
    lock_shift = args.lock_shift
    if lock_shift is None:
        lock_shift = LOCK_SHIFT.get(args.corner, 0.0) if ring_kind == "transistor" else 0.0
    offset = args.vctrl_offset
    if offset is None:
        offset = VCTRL_OFFSET.get(args.corner, VCTRL_OFFSET_OTHERWISE)
    setup["vctrl_start"] = vctrl625 + lock_shift + offset
    phase_error = args.phase_error_ps * 1e-12
    placed = start_from_probes(probes, setup["vctrl_start"], phase_error)
    if placed is None:
        # the divider started on different ring edges in the two probes, so run the start itself
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        placed = first_reference(setup, workdir, phase_error)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        runs.add("start", setup["reset_release"] + 28e-9,
                 (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
    first_fb, refbuf_delay, estimate = placed
    ref_delay, first, stop, cpu = start_probe(setup, workdir, estimate, phase_error)
    runs.add("start", stop, cpu)
    figures["start_probe_comparison_ps"] = first * 1e12
    print(f"first FB edge {first_fb * 1e9:.4f} ns, REF_IN to REF_PFD {refbuf_delay * 1e12:.1f} ps, "
          f"reference delay {estimate * 1e9:.4f} ns, corrected to {ref_delay * 1e9:.4f} ns",
          file=sys.stderr)

    # run A at beta 0 from the presets, ending at the snapshot point
    segment1_us = args.segment1_us or SEGMENT_BETA0.get(args.corner, SEGMENT_BETA0_OTHERWISE)
    cycles1 = round((segment1_us * 1e-6 - ref_delay) / T_REF)
    stop_a = split_time(ref_delay, cycles1)
    save = ["v(x1.ref_pfd)", "v(x1.fb)", "v(ph0)", "v(x1.reft)", "v(x1.r7)", "v(vctrl)", "i(vvdd)"]
    run_a = dict(setup, snapshot="run_a.ic")
    runs.add("run_a", stop_a, run_ngspice(workdir, "run_a", deck(run_a, ref_delay, stop_a, save,
                                                                   "run_a.txt")))
    data_a = load(workdir, "run_a.txt", save, stop_a)
    snapshot = read_snapshot(workdir / "run_a.ic")
    continued = continued_delay(ref_delay, stop_a)

    t_a = data_a["time"]
    ref_a = measure.crossings(t_a, data_a["v(x1.ref_pfd)"], half)
    fb_a = measure.crossings(t_a, data_a["v(x1.fb)"], half)
    ph0_a = measure.crossings(t_a, data_a["v(ph0)"], half)
    reft_a = measure.crossings(t_a, data_a["v(x1.reft)"], half)
    r7_a = measure.crossings(t_a, data_a["v(x1.r7)"], half)
    errors_a = measure.phase_errors(ref_a, fb_a, t_end=stop_a)
    first = -errors_a[0]
    figures["first_comparison_ps"] = first * 1e12
    if abs(first - args.phase_error_ps * 1e-12) > 10e-12:
        failures.append(f"first comparison is {first * 1e12:.1f} ps, not {args.phase_error_ps:.1f} ps")

    # the windows' gap may be shorter than the one the bounds are set for, with both bounds
    # scaled by it, so the drift a microsecond that reads settled stays the same
    width = WINDOW_BETA0.get(args.corner, args.window_cycles) * T_REF + T_REF / 8
    end_a = aligned_end(ph0_a, stop_a)
    gap_us = args.window_gap_beta0_us or GAP_BETA0.get(args.corner, GAP_BETA0_OTHERWISE)
    gap_a = whole_cycles(gap_us * 1e-6)
    scale_a = gap_a / whole_cycles(args.drift_gap_us * 1e-6)
    found_a = judge(failures, "beta 0", t_a, data_a["v(vctrl)"], ph0_a, 0.0, end_a, width, gap_a,
                    args, math.inf, vctrl_tol=args.settle_vctrl_mv * 1e-3 * scale_a,
                    period_tol=args.period_tol * scale_a)
    if found_a is not None:
        figures.update(settling_figures("beta0", found_a))
    lock_a = attempt(failures, "beta 0 lock error", measure.lock_error, ref_a, fb_a, 32, t_end=stop_a)
    if lock_a is not None:
        figures["lock_error_beta0_ps"] = lock_a * 1e12
    last_a = reft_a > stop_a - 32 * T_REF
    delta_a = attempt(failures, "beta 0 delta", measure.phase_errors, reft_a[last_a], r7_a)
    if delta_a is not None:
        figures["delta_beta0_ps"] = -float(np.mean(delta_a)) * 1e12
    vctrl_a = measure.net_charge(t_a, data_a["v(vctrl)"], end_a - width, end_a) / width
    figures["vctrl_beta0_v"] = vctrl_a
    figures["vctrl_beta0_from_preset_mv"] = (vctrl_a - setup["vctrl_start"]) * 1e3
    figures["lock_shift_mv"] = (vctrl_a - vctrl625) * 1e3
    flush(figures, failures, printed)

    # The ring locks away from the tuning probes' 625 MHz point (LOCK_SHIFT), so the model's
    # tuning keeps the probes' gain and moves to run A's lock.
    shift = vctrl_a - vctrl625
    fit, operating = model_fit(args.corner, band, [(v + shift, f) for v, f in points], workdir)
    setup["continued_delay"] = continued

    # Reference phase step from run A's lock, against the model from the same lock. Two runs
    # leave run A's snapshot at the fine step, one with the reference args.step_ps later and one
    # without, and the response is their difference cycle by cycle. At the coarse step the
    # trapezoidal rule moved the pump's charge and the FB edge of single cycles by up to 15 ps at
    # ff_cold, where fine steps of 7.9 and 4 ps agree within 0.25 ps. At the fine step the ring
    # runs faster than at the coarse one, and the run without the step moves from the lock by up
    # to 38 ps at ff_cold, which the difference removes.
    step_stop = (args.agreement_cycles + 1) * T_REF
    step_run = dict(setup, ic_lines=snapshot_lines(snapshot), reset_release=None, kick_ring=False,
                    max_step=args.window_step_ps * 1e-12)
    step_save = ["v(x1.ref_pfd)", "v(x1.fb)"]
    step_errors = {}
    for name, delay in (("step", continued + args.step_ps * 1e-12), ("step_base", continued)):
        runs.add(name, step_stop, run_ngspice(workdir, name, deck(
            step_run, delay, step_stop, step_save, f"{name}.txt")))
        data_s = load(workdir, f"{name}.txt", step_save, step_stop)
        ref_s = measure.crossings(data_s["time"], data_s["v(x1.ref_pfd)"], half)
        fb_s = measure.crossings(data_s["time"], data_s["v(x1.fb)"], half)
        step_errors[name] = measure.phase_errors(ref_s, fb_s, t_end=step_stop)
    paired = min(len(step_errors["step"]), len(step_errors["step_base"]))
    errors_s = step_errors["step"][:paired] - step_errors["step_base"][:paired]
    cycles = min(args.agreement_cycles, len(errors_s))
    model_errors = np.array(operating.step_response(fit, band, vctrl_a, errors_s[0], cycles))
    figures["step_first_ps"] = errors_s[0] * 1e12
    figures["model_agreement_pct"], figures["model_agreement_cycle"] = agreement(
        errors_s[:cycles], model_errors)
    flush(figures, failures, printed)
    print("step response, transistors and model (ps): "
          + " ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(errors_s[:cycles], model_errors)),
          file=sys.stderr)

    # beta 1/2 operating point: the charge probes give the VCTRL of zero net pump charge, which
    # fits the model's delta; the model settled at beta 1/2 then gives VCTRL and C1
    slope = charge_slope(fit, band, vctrl_a)
    charges = charge_search(args, setup, workdir, snapshot, slope, vctrl_a, runs)
    vctrl_zero, source = charge_estimate(charges, slope)
    fit.delta_s = operating.delta_from_zero(fit, band, 2, vctrl_zero)
    predicted = operating.operating_point(fit, band, 2, phase=SNAPSHOT_PHASE)
    figures.update(vctrl_charge_zero_v=vctrl_zero, delta_fit_ps=fit.delta_s * 1e12,
                   vctrl_closed_form_v=operating.closed_form(fit, band, 2),
                   vctrl_predicted_v=predicted["vctrl"], c1_predicted_v=predicted["v_c1"],
                   charge_probes=len(charges), charge_last_probe_fc=charges[-1][1] * 1e15,
                   charge_zero_from_line=float(source == "line"),
                   charge_zero_from_slope=float(source == "slope"))
    flush(figures, failures, printed)

    # the fine step's frequency shift, free-running from run A's lock
    k_hz_per_v = tuning_slope(points)
    shift_ic = snapshot_lines(snapshot, drop=("vctrl",))
    coarse_step, fine_step = args.max_step_ps * 1e-12, args.window_step_ps * 1e-12
    shift_f, cpu = step_shift(
        setup, workdir, shift_ic, vctrl_a, (coarse_step, fine_step), args.step_probe_ns * 1e-9,
        args.step_probe_from_ns * 1e-9)
    runs.add("step_shift", 2 * args.step_probe_ns * 1e-9, cpu)
    shift_v = -(shift_f[fine_step] - shift_f[coarse_step]) / k_hz_per_v
    figures["fine_step_frequency_ppm"] = (shift_f[fine_step] / shift_f[coarse_step] - 1) * 1e6
    figures["fine_step_vctrl_shift_mv"] = shift_v * 1e3
    flush(figures, failures, printed)

    if args.full:
        locks = full_beta_half(args, setup, workdir, snapshot, continued, predicted, shift_v, runs,
                               figures, failures, printed)
    else:
        locks = fine_run(args, setup, workdir, snapshot, continued, predicted, shift_v, runs,
                         figures, failures)
    locks = [lock_a] + locks
    if all(lock is not None and math.isfinite(lock) for lock in locks):
        figures["lock_error_ps"] = max(locks) * 1e12

    coarse = [name for name in ("run_a", "run_b") if name in runs.cpu]
    figures["cpu_s_per_us"] = (sum(runs.cpu[name] for name in coarse)
                               / (sum(runs.simulated[name] for name in coarse) * 1e6))
    fine = "run_c" if args.full else "fine"
    figures["cpu_s_per_us_fine"] = runs.cpu[fine] / (runs.simulated[fine] * 1e6)
    figures.update(runs.figures())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    flush(figures, failures, printed)

    if args.plot:
        plot_runs(args.plot, f"Loop lock transient ({args.run_name}, {args.corner})", workdir,
                  vdd)

    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
