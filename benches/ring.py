#!/usr/bin/env python3
"""Ring bench: tuning curves of every band with the eight phase buffers and the divider load.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it, --corner builds
the header from sizing/kit.py and the netlist from netlist/*.spice.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

VCTRL_POINTS = (0.5, 0.7, 0.85, 1.0, 1.2)
BANDS = tuple(range(8))
TARGET_MHZ = 625.0
MID_WINDOW = 0.85
STEPS_PER_CYCLE = 50
SETTLE = 1.5e-9
PERIODS = 4
FIRST_PERIOD = 0.7e-9
SLOWDOWN = 1.6


def setup(args):
    """Header text, netlist text and work folder, from signoff or from the kit."""
    if "SIGNOFF_HEADER" in os.environ:
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        netlist = f".include {netlist_path}\n"
        cells = netlist_path.read_text()
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    else:
        import kit
        header = kit.header(args.corner)
        vdd = kit.CORNERS[args.corner]["vdd"]
        if args.vdd is not None:
            header = header.replace(f".param vdd={vdd}", f".param vdd={args.vdd}")
            vdd = args.vdd
        if args.temp is not None:
            header = re.sub(r"^\.temp .*$", f".temp {args.temp}", header, flags=re.M)
        parts = [(ROOT / "netlist" / f"{cell}.spice") for cell in ("ring", "phbuf", "bias", "div")]
        cells = "".join(p.read_text() for p in parts if p.exists())
        workdir = Path(args.out)
        (workdir).mkdir(parents=True, exist_ok=True)
        (workdir / "cells.spice").write_text(cells)
        netlist = f".include {workdir / 'cells.spice'}\n"
        corner = args.corner
    has_bias = re.search(r"^\.subckt\s+bias\s", cells, re.M | re.I) is not None
    has_div = re.search(r"^\.subckt\s+div\s", cells, re.M | re.I) is not None
    return header, netlist, workdir, vdd, corner, has_bias, has_div


def bench_circuit(vdd, has_bias, has_div):
    lines = [
        "vdd VDD 0 {vdd}",
        "vddr VDDR 0 {vdd}",
        "vc VCTRL 0 0.5",
        "* VMID as the pump's divider holds it, the centre of the control window",
        "vm VMID 0 0.85",
        "vb2 BAND2 0 0",
        "vb1 BAND1 0 0",
        "vb0 BAND0 0 0",
        "xring VCTRL VMID BAND2 BAND1 BAND0 0 0 0 0 0 0 VDD IBRG R0 R1 R2 R3 R4 R5 R6 R7 REFT VDDR 0 ring",
    ]
    # injection is off: sel low, refp low and refn high as refbuf leaves them
    for k in range(8):
        lines.append(f"xph{k} R{k} PH{k} VDD 0 phbuf")
        lines.append(f"cpad{k} PH{k} 0 20f")
        lines.append(f"cw_r{k} R{k} 0 3f")
    lines += ["cw_ph5 PH5 0 4f", "cw_ph7 PH7 0 4f"]

    if has_bias:
        lines += ["xbias 0 IBCP IBRG IBMON VDD 0 bias",
                  "xmondiode IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  "xcpdiode IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    else:
        lines.append("ibrg IBRG 0 10u")
    lines.append("cw_ibrg IBRG 0 5f")

    if has_div:
        lines += ["xdiv PH5 PH7 PH3 PH0 VDD VDD FB SEL_DIV DIV8 VDD 0 div",
                  "cw_fb FB 0 4f", "cw_sel SEL_DIV 0 8f", "cw_ph3 PH3 0 4f", "cw_ph0 PH0 0 4f"]
    else:
        for k in (5, 7):
            lines += [
                f"xdivn{k} DL{k} PH{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                f"xdivp{k} DL{k} PH{k} VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ]
    # start from a travelling-wave pattern, held only for the operating point
    pattern = (1, 1, 0, 0, 0, 0, 1, 1)
    lines.append(".ic " + " ".join(f"v(R{k})={vdd * bit}" for k, bit in enumerate(pattern)))
    return "\n".join(lines) + "\n"


def control(points, vdd, steps):
    """One ngspice process sweeps every point, fastest first, so the step of each run follows
    the period of the run before it."""
    half = vdd / 2
    out = [".control", "save v(R0) i(vddr)", f"set tprev = {FIRST_PERIOD}"]
    for band, vctrl in points:
        bits = [(band >> k) & 1 for k in range(3)]
        out += [
            f"alter vb2 dc = {bits[2] * vdd}",
            f"alter vb1 dc = {bits[1] * vdd}",
            f"alter vb0 dc = {bits[0] * vdd}",
            f"alter vc dc = {vctrl}",
            f"let tstep = $tprev / {steps}",
            f"let tstop = {SETTLE} + {PERIODS + 3} * {SLOWDOWN} * $tprev",
            "set tstep = $&tstep",
            "set tstop = $&tstop",
        ]
        # a point slower than expected gets one more run, three times as long
        for attempt in range(2):
            if attempt:
                out += ["if t2 <= t1", "let tstop = 3 * tstop", "set tstop = $&tstop", "destroy all"]
            out += [
                "tran $tstep $tstop 0 $tstep",
                "let t1 = -1",
                "let t2 = -1",
                "let ir = 0",
                f"meas tran t1 when v(R0)={half} rise=2 td={SETTLE}",
                f"meas tran t2 when v(R0)={half} rise={2 + PERIODS} td={SETTLE}",
                "let tr1 = -1", "let tr2 = -1", "let tf1 = -1", "let tf2 = -1",
                f"meas tran tr1 when v(R0)={0.2 * vdd} rise={1 + PERIODS} td={SETTLE}",
                f"meas tran tr2 when v(R0)={0.8 * vdd} rise=1 td=$&tr1",
                f"meas tran tf1 when v(R0)={0.8 * vdd} fall={1 + PERIODS} td={SETTLE}",
                f"meas tran tf2 when v(R0)={0.2 * vdd} fall=1 td=$&tf1",
            ]
            if attempt:
                out.append("end")
        out += [
            "if t2 > t1",
            "  meas tran ir avg i(vddr) from=t1 to=t2",
            f"  let tp = (t2 - t1) / {PERIODS}",
            "  set tprev = $&tp",
            "end",
            f'echo "point {band} {vctrl} $&t1 $&t2 $&ir $&tr1 $&tr2 $&tf1 $&tf2"',
            "destroy all",
        ]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def parse(log, points, vdd):
    """Frequency and ring power of every point; a missing or failed point raises."""
    found = {}
    for match in re.finditer(r"^point (\d+) (\S+)((?: \S+){7})\s*$", log, re.M):
        band, vctrl = int(match.group(1)), float(match.group(2))
        t1, t2, ir, tr1, tr2, tf1, tf2 = (float(x) for x in match.group(3).split())
        if t1 <= 0 or t2 <= t1:
            continue
        if ir >= 0:
            raise SystemExit(f"ring: no supply current at band {band}, vctrl {vctrl}")
        if min(tr1, tr2, tf1, tf2) <= 0 or tr2 <= tr1 or tf2 <= tf1:
            raise SystemExit(f"ring: no edge times at band {band}, vctrl {vctrl}")
        period = (t2 - t1) / PERIODS
        found[(band, vctrl)] = (1e-6 / period, -ir * vdd * 1e3, tr2 - tr1, tf2 - tf1)
    missing = [p for p in points if p not in found]
    if missing:
        raise SystemExit(f"ring: no frequency at {len(missing)} points, first {missing[0]}")
    return found


def interpolate_vctrl(curve, target):
    """VCTRL at which a rising tuning curve crosses target, or None."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if f0 <= target <= f1 and f1 > f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def figures(table, bands, vctrls):
    curves = {b: [(v, table[(b, v)][0]) for v in vctrls] for b in bands}
    result = {}
    result["fmin_mhz"] = curves[bands[0]][0][1]
    result["fmax_mhz"] = curves[bands[-1]][-1][1]

    overlaps = []
    for low, high in zip(bands, bands[1:]):
        top = curves[low][-1][1]
        bottom = curves[high][0][1]
        overlaps.append(100.0 * (top - bottom) / bottom)
    if overlaps:
        result["band_overlap_pct"] = min(overlaps)

    slopes = []
    for b in bands:
        for (v0, f0), (v1, f1) in zip(curves[b], curves[b][1:]):
            slopes.append((f1 - f0) / (v1 - v0))
    if not slopes:
        raise SystemExit("ring: gain needs two or more VCTRL points")
    result["kvco_mhz_per_v_min"] = min(slopes)
    result["kvco_mhz_per_v_max"] = max(slopes)

    candidates = []
    for b in bands:
        v = interpolate_vctrl(curves[b], TARGET_MHZ)
        if v is not None:
            candidates.append((abs(v - MID_WINDOW), b, v))
    if not candidates:
        raise SystemExit("ring: no band reaches 625 MHz inside the control window")
    _, band, v625 = min(candidates)
    result["band_625"] = band
    result["vctrl_625"] = v625
    for (v0, f0), (v1, f1) in zip(curves[band], curves[band][1:]):
        if v0 <= v625 <= v1:
            result["kvco_625_mhz_per_v"] = (f1 - f0) / (v1 - v0)
            p0, p1 = table[(band, v0)][1], table[(band, v1)][1]
            result["ring_power_mw"] = p0 + (p1 - p0) * (v625 - v0) / (v1 - v0)
            break
    if "kvco_625_mhz_per_v" not in result:
        raise SystemExit("ring: 625 MHz falls outside the swept points")

    # rise and fall of R0, 20 to 80 %, as the longer over the shorter
    ratios = [max(rise, fall) / min(rise, fall) for _, _, rise, fall in table.values()]
    result["edge_ratio_max"] = max(ratios)
    for (v0, _), (v1, _) in zip(curves[band], curves[band][1:]):
        if v0 <= v625 <= v1:
            near = table[(band, v0)] if v625 - v0 < v1 - v625 else table[(band, v1)]
            result["rise_625_ps"] = near[2] * 1e12
            result["fall_625_ps"] = near[3] * 1e12
            break
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "ss_hot", "ff_cold"))
    parser.add_argument("--vdd", type=float, help="override the corner's supply (outside signoff)")
    parser.add_argument("--temp", type=float, help="override the corner's temperature (outside signoff)")
    parser.add_argument("--bands", type=int, nargs="*", default=list(BANDS))
    parser.add_argument("--vctrl", type=float, nargs="*", default=list(VCTRL_POINTS))
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE)
    parser.add_argument("--out", default="/tmp/ring_bench")
    args = parser.parse_args()

    header, netlist, workdir, vdd, corner, has_bias, has_div = setup(args)
    bands = sorted(args.bands)
    vctrls = sorted(args.vctrl)
    points = [(b, v) for b in reversed(bands) for v in reversed(vctrls)]
    deck = (f"ring tuning bench\n{header}{netlist}{bench_circuit(vdd, has_bias, has_div)}"
            f"{control(points, vdd, args.steps)}")
    rundir = workdir / "ring"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (rundir / "ring.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=rundir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (rundir / "ring.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I) and "point" not in log:
        raise SystemExit(f"ring: ngspice failed (exit {proc.returncode}), see {rundir / 'ring.log'}")
    table = parse(log, points, vdd)

    with (workdir / "tuning.csv").open("w", newline="") as f:
        f.write(f"# generated by benches/ring.py, corner {corner}, schematic\n")
        writer = csv.writer(f)
        writer.writerow(["band", "vctrl_v", "freq_mhz", "ring_power_mw", "rise_ps", "fall_ps"])
        for (band, vctrl), (freq, power, rise, fall) in sorted(table.items()):
            writer.writerow([band, vctrl, f"{freq:.2f}", f"{power:.4f}",
                             f"{rise * 1e12:.1f}", f"{fall * 1e12:.1f}"])

    print("ibrg fed by " + ("the bias block" if has_bias else "a bench 10 uA source"))
    print("div load is " + ("the div block" if has_div else "an inverter gate on PH5 and PH7"))
    for name, value in figures(table, bands, vctrls).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
