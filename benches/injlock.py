#!/usr/bin/env python3
"""Injection-locked operating point: trellis_core at beta 1/2 with VCTRL held by a stiff source."""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
from loop import BenchError, EDGE, T_REF  # noqa: E402
from measure import MeasureError  # noqa: E402

# band and two held control voltages around the ring's 625 MHz point, 8 ps steps, with the
# present netlist: the operating point lies between them or within one spacing outside
POINTS = {"tt": (1, 0.733, 0.737), "ss_hot": (2, 0.996, 1.004), "ff_cold": (0, 0.695, 0.699)}

FORCE_OHMS = 1.0
BETA_QUARTERS = 2
PROBE_AT = 45e-9


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float, nargs=2, help="the two held control voltages")
    parser.add_argument("--stop-ns", type=float, default=75.0,
                        help="the lock settles within 50 ns of the start")
    parser.add_argument("--window", type=int, default=4, help="reference cycles read at the end")
    parser.add_argument("--step-ps", type=float, default=8.0, help="200 steps a ring cycle")
    parser.add_argument("--settle-ps", type=float, default=1.0,
                        help="largest change of a period between the cycles read")
    parser.add_argument("--no-third", action="store_true",
                        help="skip the run at the interpolated operating point")
    parser.add_argument("--dir", help="work folder outside signoff")
    return parser.parse_args()


# arithmetic on the edges of one run

def cycle_figures(edges, time, current, window, t_ref=T_REF):
    """Figures of the last `window` reference cycles of an injection-locked run.

    edges maps ref (REF_PFD), fb, ph0, reft and r7 to rising crossing times. current is
    the current the held VCTRL source takes in, so its mean over the window is the pump's
    net charge per reference cycle (the filter carries none while VCTRL is held).
    """
    ref = measure._edges(edges["ref"], window + 2, "reference edges")
    ref = ref[ref <= time[-1] - t_ref]
    if len(ref) < window + 1:
        raise MeasureError(f"{len(ref)} whole reference cycles, {window + 1} edges are needed")
    begin, end = ref[-window - 1], ref[-1]

    # cycles start at the period that takes the injection, the one in which REFT rises
    reft = measure._edges(edges["reft"], 2, "REFT edges")
    reft = reft[(reft >= begin) & (reft < end)]
    if len(reft) < 2:
        raise MeasureError(f"{len(reft)} REFT edges in the window, at least 2 are needed")
    ph0 = measure._edges(edges["ph0"], 4 * window + 1, "PH0 edges")
    first = int(np.searchsorted(ph0, reft[0])) - 1
    inside = ph0[max(first, 0):first + 4 * window + 1]
    if first < 0 or len(inside) < 4 * window + 1:
        raise MeasureError("PH0 edges do not cover the window")
    periods = np.diff(inside)
    pattern = periods.reshape(window, 4).mean(axis=0)
    spread = np.ptp(periods.reshape(window, 4), axis=0).max()

    fb_errors = measure.phase_errors(ref[-window - 1:-1], edges["fb"])
    r7_errors = measure.phase_errors(reft, edges["r7"])
    return dict(
        dj_pp=float(periods.max() - periods.min()),
        pattern=[float(value) for value in pattern],
        pattern_spread=float(spread),
        pull=float(pattern[0] - t_ref / 4),
        free_period=float(pattern[1:].mean()),
        fb_minus_ref=float(fb_errors.mean()),
        r7_minus_reft=float(r7_errors.mean()),
        charge=measure.net_charge(time, current, begin, end) / window,
    )


def crossing(x0, y0, x1, y1):
    """x where the line through two points crosses zero."""
    if y0 == y1:
        raise MeasureError(f"equal values {y0:g} at {x0:g} and {x1:g} give no crossing")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def at(x, x0, y0, x1, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def operating_point(first, second, t_ref=T_REF):
    """Operating point, natural point and offset from two runs held at different VCTRL.

    The operating point is where the pump's net charge per reference cycle is zero, the
    loop's own VCTRL at beta 1/2. The natural point is where the free-running period is a
    quarter of the reference's, so the injection pulls nothing, and R7 minus REFT there is
    the injection's neutral point. The offset is R7 minus REFT at the operating point less
    that at the natural point, which the injection corrects once every reference cycle.
    """
    (v0, a), (v1, b) = first, second
    if v0 == v1:
        raise MeasureError("the two runs hold the same VCTRL")
    vop = crossing(v0, a["charge"], v1, b["charge"])
    vnat = crossing(v0, a["free_period"] - t_ref / 4, v1, b["free_period"] - t_ref / 4)
    neutral = at(vnat, v0, a["r7_minus_reft"], v1, b["r7_minus_reft"])
    operating = at(vop, v0, a["r7_minus_reft"], v1, b["r7_minus_reft"])
    span = abs(v1 - v0)
    outside = max(0.0, min(v0, v1) - vop, vop - max(v0, v1)) / span
    return dict(vctrl_operating=vop, vctrl_natural=vnat, neutral_r7_minus_reft=neutral,
                operating_r7_minus_reft=operating, offset=operating - neutral,
                extrapolated=outside)


# deck

def deck(setup, vctrl, ref_delay, stop, step, save, output):
    vdd = setup["vdd"]
    band = setup["band"]
    lines = [
        "* trellisclock injection lock with VCTRL held",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {loop.CORE}",
        "",
        "vsup sup 0 {vdd}",
        "vvdd sup vdd 0",
        "",
        # A smooth wave sets no breakpoints. A pulse source with 8 ps steps stopped ngspice with
        # a time step too small at one of its corners.
        f"bref ref_drv 0 v = {vdd / 2:.6g} * (1 + tanh(22.4 * sin(6.283185307 * "
        f"(time - {ref_delay + EDGE / 2:.6e}) / {T_REF:.6e})))",
        "rref ref_drv ref_in 50",
        f"vforce force 0 dc {vctrl:.6g}",
        f"rforce force vctrl {FORCE_OHMS:g}",
        "",
    ]
    on = {"inj1", "inj0"} if setup["inject"] else set()
    levels = dict(band2=band >> 2 & 1, band1=band >> 1 & 1, band0=band & 1,
                  inj3=0, inj2=0, inj1="inj1" in on, inj0="inj0" in on,
                  icp1=0, icp0=1, hold=0, pd=0)
    for name, level in levels.items():
        lines.append(loop.control_source(name, int(level), vdd).rstrip())
    lines.append(loop.control_source("rstb", 0, vdd, setup["reset_release"]).rstrip())
    lines += [
        "",
        "x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core",
    ]
    lines += [f"cload{k} ph{k} 0 20f" for k in range(8)]
    lines += ["cref_log ref_log 0 5f", "cdiv8 div8 0 5f", ""]
    lines.append(f".ic v(x1.zero)={vctrl:.6g}")
    for node in setup["lpf_nodes"]:
        lines.append(f".ic v(x1.xlpf.{node})={vctrl:.6g}")
    for k, level in enumerate((1, 0, 0, 0, 0, 1, 1, 1)):
        lines.append(f".ic v(x1.r{k})={level * vdd:.6g}")
    lines += [
        "",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(save)}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {output} {' '.join(save)}",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path, names):
    """wrdata columns; ngspice writes the last time point twice, so repeats are dropped."""
    text = Path(path).read_text()
    lines = text.splitlines()
    kept, last = [lines[0]], None
    for line in lines[1:]:
        stamp = line.split(None, 1)[0] if line.strip() else None
        if stamp is not None and stamp == last:
            continue
        kept.append(line)
        last = stamp
    clean = Path(path).with_suffix(".clean.txt")
    clean.write_text("\n".join(kept) + "\n")
    return measure.read_wrdata(clean, names)


def reference_delay(setup, workdir, vctrl):
    """Source delay that puts the first REF_PFD edge on the first FB edge."""
    half = setup["vdd"] / 2
    save = ["v(x1.fb)", "v(x1.ref_pfd)"]
    stop = PROBE_AT + 3e-9
    cpu = loop.run_ngspice(workdir, "probe", deck(setup, vctrl, PROBE_AT, stop, 32e-12, save,
                                                     "probe.txt"))
    data = read(workdir / "probe.txt", save)
    fb = measure.crossings(data["time"], data["v(x1.fb)"], half)
    ref = measure.crossings(data["time"], data["v(x1.ref_pfd)"], half)
    fb = fb[fb > setup["reset_release"]]
    ref = ref[ref > PROBE_AT]
    if not len(fb) or not len(ref):
        raise BenchError("no FB or REF_PFD edge in the probe run; the ring or divider did not start")
    refbuf_delay = ref[0] - PROBE_AT
    return fb[0] - refbuf_delay, cpu


def held_run(setup, workdir, name, vctrl, ref_delay, args):
    half = setup["vdd"] / 2
    nodes = {"ref": "v(x1.ref_pfd)", "fb": "v(x1.fb)", "ph0": "v(ph0)", "reft": "v(x1.reft)",
             "r7": "v(x1.r7)"}
    save = list(nodes.values()) + ["i(vforce)"]
    stop = args.stop_ns * 1e-9
    cpu = loop.run_ngspice(workdir, name, deck(setup, vctrl, ref_delay, stop, args.step_ps * 1e-12,
                                                 save, f"{name}.txt"))
    data = read(workdir / f"{name}.txt", save)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {data['time'][-1]:.4e} s, before {stop:.4e} s")
    edges = {key: measure.crossings(data["time"], data[node], half) for key, node in nodes.items()}
    figures = cycle_figures(edges, data["time"], data["i(vforce)"], args.window)
    figures["cpu_s"] = cpu
    return figures


def main():
    args = parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir)
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"injlock_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)

    header, vdd, netlist, text, includes = loop.build_inputs(args, workdir, set())
    known = POINTS.get(args.corner)
    if known is None and (args.band is None or args.vctrl is None):
        raise BenchError(f"no held points at {args.corner}; give --band and --vctrl")
    band = args.band if args.band is not None else known[0]
    low, high = args.vctrl if args.vctrl is not None else known[1:]
    lpf_nodes = loop.inner_nodes(loop.subckt_text(text, "lpf"), ["vctrl", "zero", "vss"])
    setup = dict(header=header, netlist=netlist, vdd=vdd, band=band, lpf_nodes=lpf_nodes,
                 inject=True, reset_release=20e-9)

    failures = []
    ref_delay, cpu = reference_delay(setup, workdir, (low + high) / 2)
    runs = {}
    for label, vctrl in (("low", low), ("high", high)):
        runs[label] = (vctrl, held_run(setup, workdir, f"held_{label}", vctrl, ref_delay, args))
        cpu += runs[label][1]["cpu_s"]
    point = operating_point(runs["low"], runs["high"])
    if point["extrapolated"] > 1:
        failures.append(f"operating point {point['vctrl_operating']:.4f} V lies more than one "
                        "spacing outside the held points")

    figures = {}
    for label, (vctrl, found) in runs.items():
        (workdir / f"held_{label}.json").write_text(json.dumps(dict(vctrl=vctrl, **found)))
        for name in ("dj_pp", "charge", "fb_minus_ref", "r7_minus_reft", "free_period", "pull"):
            scale = 1e15 if name == "charge" else 1e12
            unit = "fc" if name == "charge" else "ps"
            figures[f"{label}_{name}_{unit}"] = found[name] * scale
        figures[f"{label}_vctrl_v"] = vctrl
    figures.update(
        vctrl_operating_v=point["vctrl_operating"],
        vctrl_natural_v=point["vctrl_natural"],
        neutral_r7_minus_reft_ps=point["neutral_r7_minus_reft"] * 1e12,
        operating_r7_minus_reft_ps=point["operating_r7_minus_reft"] * 1e12,
        offset_ps=point["offset"] * 1e12,
    )
    if not args.no_third:
        try:
            found = held_run(setup, workdir, "held_operating", point["vctrl_operating"], ref_delay,
                             args)
            cpu += found["cpu_s"]
            figures.update(dj_pp_ps=found["dj_pp"] * 1e12, operating_charge_fc=found["charge"] * 1e15,
                           operating_pattern_spread_ps=found["pattern_spread"] * 1e12)
            if found["pattern_spread"] > args.settle_ps * 1e-12:
                failures.append(f"the pattern at the operating point still moves "
                                f"{found['pattern_spread'] * 1e12:.2f} ps between cycles")
        except (BenchError, MeasureError) as error:
            failures.append(f"run at the operating point: {error}")
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        if not np.isfinite(value):
            failures.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"injlock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
