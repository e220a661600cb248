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

CELLS = ("refbuf", "pfd", "cp", "lpf", "bias", "ring", "phbuf", "div", "lockdet", "vcmon", "refmon")
BEHAVIOURAL = ROOT / "benches" / "behavioural"
CORE = ROOT / "netlist" / "trellis_core.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
EDGE = 100e-12
CONTROL_OHMS = 1e3

# preset band and control voltage of 625 MHz at each corner: tt and ff_cold from the ring bench
# (signoff sim ring), ss_hot from the core's own lock point at beta 0 (loop run D), because there
# the core's loads move the ring bench's 0.946 V to 1.018 V
TUNING = {
    "behavioural": {"tt": (4, 0.85), "ss_hot": (4, 0.85), "ff_cold": (4, 0.85)},
    "transistor": {"tt": (1, 0.71), "ss_hot": (2, 1.0), "ff_cold": (0, 0.68)},
}


# beta 0 and beta 1/2 segment lengths (us). At tt the beta 0 segment settles in 0.3 us and the
# beta 1/2 segment needs about 1.3 us from the step to its first window, so it takes the time
# that beta 0 does not need and the run stays near 3 us.
SEGMENTS = {"tt": (0.8, 2.2)}
SEGMENTS_OTHERWISE = (1.2, 1.3)


class BenchError(Exception):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="",
                        help="cells replaced by benches/behavioural models, comma list or all")
    parser.add_argument("--band", type=int, help="preset band, 0 to 7")
    parser.add_argument("--vctrl625", type=float, help="control voltage of 625 MHz in that band")
    parser.add_argument("--vctrl-offset", type=float, default=0.02)
    parser.add_argument("--phase-error-ps", type=float, default=150.0,
                        help="first detector comparison, REF_PFD minus FB")
    parser.add_argument("--segment1-us", type=float, help="beta 0 segment, default by corner")
    parser.add_argument("--segment2-us", type=float, help="beta 1/2 segment, default by corner")
    parser.add_argument("--window-us", type=float, default=16 * 6.4e-3,
                        help="16 reference cycles")
    parser.add_argument("--window-gap-us", type=float, default=1.0)
    parser.add_argument("--max-step-ps", type=float, default=32.0,
                        help="50 steps a cycle while settling")
    parser.add_argument("--window-step-ps", type=float, default=8.0,
                        help="200 steps a cycle in the last window")
    parser.add_argument("--window-gap-beta0-us", type=float, default=0.3,
                        help="gap of the two windows that judge the beta 0 segment")
    parser.add_argument("--settle-vctrl-mv", type=float, default=1.0,
                        help="largest change of VCTRL's window mean in a settled segment")
    parser.add_argument("--dj-floor-ps", type=float, default=0.5)
    parser.add_argument("--reset-release-ns", type=float, default=20.0,
                        help="divider held in reset while the ring's bias settles")
    parser.add_argument("--dir", help="work folder outside signoff")
    parser.add_argument("--plot", help="PNG of VCTRL and the detector phase error")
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
    windows = setup.get("fine", [])
    if windows:
        # A gated sine holds the step near fine_step inside the jitter windows through the
        # truncation error on its node. A pulse grid of zero width set no breakpoints, and the
        # run kept its 32 ps step there.
        step = setup["fine_step"]
        points = ["0 0"]
        for begin, end in windows:
            points += [f"{begin - EDGE / 10:.6e} 0", f"{begin:.6e} 1", f"{end:.6e} 1",
                       f"{end + EDGE / 10:.6e} 0"]
        lines += [
            f"vfine_gate fine_gate 0 pwl({' '.join(points)})",
            f"bfine fine 0 v = v(fine_gate) * 0.1 * sin(6.2831853 * time / {7 * step:.4e})",
            "cfine fine 0 100f",
            "",
        ]
    controls = [
        ("band2", band >> 2 & 1, None), ("band1", band >> 1 & 1, None), ("band0", band & 1, None),
        ("inj3", 0, None), ("inj2", 0, None),
        ("inj1", 0, setup.get("beta_at")), ("inj0", 0, setup.get("beta_at")),
        ("icp1", 0, None), ("icp0", 1, None), ("hold", 0, None), ("pd", 0, None),
        ("rstb", 0, setup["reset_release"]),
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

    vstart = setup["vctrl_start"]
    lines.append(f".ic v(vctrl)={vstart:.6g} v(x1.zero)={vstart:.6g}")
    for node in setup["lpf_nodes"]:
        lines.append(f".ic v(x1.xlpf.{node})={vstart:.6g}")
    if setup["kick_ring"]:
        # starting snapshot of a running ring, so it does not sit at its metastable point
        levels = (1, 0, 0, 0, 0, 1, 1, 1)
        for k, level in enumerate(levels):
            lines.append(f".ic v(x1.r{k})={level * vdd:.6g}")
    lines += [
        "",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* twelve digits keep picosecond steps distinct at microsecond times",
        "set numdgt=12",
        f"save {' '.join(save)}",
        f"tran {setup['max_step']:.4e} {stop:.6e} 0 {setup['max_step']:.4e}",
        f"wrdata {output} {' '.join(save)}",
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


def main():
    args = parse_args()
    behavioural = resolve_cells(args.behavioural)

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir)
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"loop_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)

    header, vdd, netlist, netlist_text, includes = build_inputs(args, workdir, behavioural)

    ring_kind = "behavioural" if "ring" in behavioural else "transistor"
    known = TUNING[ring_kind].get(args.corner)
    band = args.band if args.band is not None else (known[0] if known else None)
    vctrl625 = args.vctrl625 if args.vctrl625 is not None else (known[1] if known else None)
    if band is None or vctrl625 is None:
        raise BenchError(f"no tuning of the {ring_kind} ring at {args.corner}; give --band and --vctrl625")
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is outside 0 to 7")

    if "lpf" in behavioural:
        lpf_nodes = []
    else:
        lpf_nodes = inner_nodes(subckt_text(netlist_text, "lpf"), ["vctrl", "zero", "vss"])

    setup = dict(header=header, netlist=netlist, includes=includes, vdd=vdd, band=band,
                 vctrl_start=vctrl625 + args.vctrl_offset, lpf_nodes=lpf_nodes,
                 kick_ring="ring" not in behavioural, max_step=args.max_step_ps * 1e-12,
                 reset_release=args.reset_release_ns * 1e-9)
    half = vdd / 2

    # free-running start: the first FB edge and the REF_IN to REF_PFD delay, with the reference late
    first_fb, refbuf_delay, ref_delay = first_reference(setup, workdir, args.phase_error_ps * 1e-12)
    print(f"first FB edge {first_fb * 1e9:.4f} ns, REF_IN to REF_PFD {refbuf_delay * 1e12:.1f} ps, "
          f"reference delay {ref_delay * 1e9:.4f} ns", file=sys.stderr)

    # beta switch halfway between reference edges, so SEL is low
    segment1_us, segment2_us = SEGMENTS.get(args.corner, SEGMENTS_OTHERWISE)
    if args.segment1_us is not None:
        segment1_us = args.segment1_us
    if args.segment2_us is not None:
        segment2_us = args.segment2_us
    cycles1 = round((segment1_us * 1e-6 - ref_delay) / T_REF)
    beta_at = ref_delay + cycles1 * T_REF + T_REF / 2
    stop = beta_at + segment2_us * 1e-6
    setup["beta_at"] = beta_at
    width = args.window_us * 1e-6
    gap = args.window_gap_us * 1e-6
    margin = T_REF / 2
    setup["fine"] = [(stop - gap - width - margin, stop - gap + margin),
                     (stop - width - margin, stop)]
    setup["fine_step"] = args.window_step_ps * 1e-12

    save = ["v(x1.ref_pfd)", "v(x1.fb)", "v(ph0)", "v(x1.reft)", "v(x1.r7)", "v(vctrl)", "i(vvdd)"]
    cpu = run_ngspice(workdir, "loop", deck(setup, ref_delay, stop, save, "loop.txt"))
    data = load(workdir, "loop.txt", save, stop)
    t = data["time"]
    stop = t[-1]

    ref = measure.crossings(t, data["v(x1.ref_pfd)"], half)
    fb = measure.crossings(t, data["v(x1.fb)"], half)
    ph0 = measure.crossings(t, data["v(ph0)"], half)
    refp = measure.crossings(t, data["v(x1.reft)"], half)
    r7 = measure.crossings(t, data["v(x1.r7)"], half)

    first = ref[0] - fb[0]
    failures = []
    if abs(first - args.phase_error_ps * 1e-12) > 10e-12:
        failures.append(f"first comparison is {first * 1e12:.1f} ps, not {args.phase_error_ps:.1f} ps")

    errors = measure.phase_errors(ref, fb, t_end=stop)
    ref_used = ref[:len(errors)]

    # settling on VCTRL and the period; at beta 0 the steps are coarse, so DJ is not compared
    width = args.window_us * 1e-6
    segments = (("beta0", "beta 0", 0.0, beta_at, args.window_gap_beta0_us * 1e-6, math.inf),
                ("beta_half", "beta 1/2", beta_at, stop, args.window_gap_us * 1e-6, 0.05))
    judged = {}
    for name, label, begin, end, gap, dj_tol in segments:
        try:
            judged[name] = measure.settling(t, data["v(vctrl)"], ph0, begin, end, width, gap,
                                            args.settle_vctrl_mv * 1e-3, dj_tol=dj_tol,
                                            dj_floor=args.dj_floor_ps * 1e-12)
        except MeasureError as error:
            failures.append(f"{label} segment cannot be judged: {error}")
            continue
        found = judged[name]
        if not found["settled"]:
            windows = found["windows"]
            failures.append(f"{label} segment UNSETTLED: VCTRL window means span "
                            f"{found['vctrl_span'] * 1e3:.2f} mV, period "
                            f"{windows['period_difference']:.2e} apart, DJ "
                            f"{windows['first']['dj_pp'] * 1e12:.2f} and "
                            f"{windows['second']['dj_pp'] * 1e12:.2f} ps")

    lock1 = measure.lock_error(ref[ref < beta_at], fb, 32, t_end=beta_at)
    seg1 = (refp > beta_at - 32 * T_REF) & (refp < beta_at)
    delta = -measure.phase_errors(refp[seg1], r7).mean()
    lock2 = measure.lock_error(ref, fb, 32, t_end=stop)

    second = stop - width
    last = ph0[(ph0 >= second) & (ph0 <= stop)]
    spur = measure.spur_dbc(last, F_REF)
    power = measure.mean_power(t, data["i(vvdd)"], vdd, second, stop)

    figures = dict(
        lock_error_ps=max(lock1, lock2) * 1e12,
        dj_pp_ps=measure.window_stats(ph0, second, stop)["dj_pp"] * 1e12,
        spur_dbc=spur,
        power_mw=power * 1e3,
        delta_beta0_ps=delta * 1e12,
        first_comparison_ps=first * 1e12,
        cpu_s_per_us=cpu / (stop * 1e6),
    )
    for name, found in judged.items():
        windows = found["windows"]
        figures.update({
            f"settled_{name}": float(found["settled"]),
            f"settle_{name}_us": found["settle_time"] * 1e6,
            f"vctrl_span_{name}_mv": found["vctrl_span"] * 1e3,
            f"period_change_{name}_pct": windows["period_difference"] * 100,
            f"dj_first_window_{name}_ps": windows["first"]["dj_pp"] * 1e12,
            f"dj_second_window_{name}_ps": windows["second"]["dj_pp"] * 1e12,
        })
    for name, value in figures.items():
        if not np.isfinite(value):
            failures.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}")

    if args.plot:
        title = f"Loop lock transient ({args.run_name}, {args.corner})"
        plot(args.plot, title, t, data["v(vctrl)"], ref_used, errors)

    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
