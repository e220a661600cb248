#!/usr/bin/env python3
"""Ring bench: tuning curves of every band with the eight phase buffers and the divider load,
and the band that the search picks at one temperature and supply extreme held at the other.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it, --corner builds
the header from sizing/kit.py and the netlist from netlist/*.spice.
"""

import argparse
import csv
import math
import os
import re
import resource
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
# band 7 at 1.2 V runs at 1.5 GHz at ff_cold and at 860 MHz at ss_hot, so the first point steps for
# the one and stops for the other
FIRST_PERIOD = 0.6e-9
FIRST_EXPECT = 1.2e-9

# a run first stops 5.9 expected periods after SETTLE, where the fifth cycle's edges are in and
# most reads have ended, and only a run that needs more grows by a quarter period at a time. Each
# stop and resume adds about eight short time points, which move the edges after it by a few
# tenths of a picosecond, so a read rarely sees one before its last edge.
STOP_PERIODS = PERIODS + 1.9
EXTEND = 0.25
RUN_LIMIT = 34
MAX_EXTENSIONS = int((RUN_LIMIT - STOP_PERIODS) / EXTEND) + 1

# control window
WINDOW = (0.5, 1.2)

# temperature and supply extremes of the specification, at the corner's process
EXTREMES = {
    "cold_low": (-40, 1.71),
    "cold_high": (-40, 1.89),
    "hot_low": (125, 1.71),
    "hot_high": (125, 1.89),
}
HOLD_PAIR = ("cold_low", "hot_high")
HOLD_VCTRL = (WINDOW[0], MID_WINDOW, WINDOW[1])
REPEAT_PCT = 0.1


def setup(args):
    """Header text, netlist text, work folder and the corner's supply and temperature."""
    if "SIGNOFF_HEADER" in os.environ:
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        netlist = f".include {netlist_path}\n"
        cells = netlist_path.read_text()
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    else:
        import kit
        header_text = kit.header(args.corner)
        vdd = kit.CORNERS[args.corner]["vdd"]
        temp = kit.CORNERS[args.corner]["temp"]
        if args.vdd is not None:
            header_text = header_text.replace(f".param vdd={vdd}", f".param vdd={args.vdd}")
            vdd = args.vdd
        if args.temp is not None:
            header_text = re.sub(r"^\.temp .*$", f".temp {args.temp}", header_text, flags=re.M)
            temp = args.temp
        parts = [(ROOT / "netlist" / f"{cell}.spice") for cell in ("ring", "phbuf", "phbuf_fb", "bias", "div")]
        cells = "".join(p.read_text() for p in parts if p.exists())
        workdir = Path(args.out).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "cells.spice").write_text(cells)
        netlist = f".include {workdir / 'cells.spice'}\n"
        corner = args.corner
    has_bias = re.search(r"^\.subckt\s+bias\s", cells, re.M | re.I) is not None
    has_div = re.search(r"^\.subckt\s+div\s", cells, re.M | re.I) is not None
    return dict(header=header_text, netlist=netlist, workdir=workdir, vdd=vdd, temp=temp,
                corner=corner, has_bias=has_bias, has_div=has_div)


def extreme_header(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp}", header, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}", text,
                             flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise ValueError(f"header holds {temps} .temp and {supplies} .param vdd lines, not one each")
    return text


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
        "xring VCTRL VMID BAND2 BAND1 BAND0 0 0 0 0 0 0 VDD IBRG 0 R0 R1 R2 R3 R4 R5 R6 R7 REFT VDDR 0 ring",
    ]
    # injection is off: sel low, refp low and refn high as refbuf leaves them
    for k in range(8):
        # R7's buffer clocks the divider's feedback gate from a stage of its own, as in trellis_core
        lines.append(f"xph{k} R{k} PH{k} CKW VDD 0 phbuf_fb" if k == 7 else f"xph{k} R{k} PH{k} VDD 0 phbuf")
        lines.append(f"cpad{k} PH{k} 0 20f")
        lines.append(f"cw_r{k} R{k} 0 3f")
    lines += ["cw_ph5 PH5 0 4f", "cw_ph7 PH7 0 4f", "cw_ckw CKW 0 4f"]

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
        lines += ["xdiv PH5 CKW PH3 PH0 VDD VDD 0 FB SEL_DIV DIV8 VDD 0 div",
                  "cw_fb FB 0 4f", "cw_sel SEL_DIV 0 8f", "cw_ph3 PH3 0 4f", "cw_ph0 PH0 0 4f"]
    else:
        for k, node in ((5, "PH5"), (7, "CKW")):
            lines += [
                f"xdivn{k} DL{k} {node} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                f"xdivp{k} DL{k} {node} VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ]
    # start from a travelling-wave pattern, held only for the operating point
    pattern = (1, 1, 0, 0, 0, 0, 1, 1)
    lines.append(".ic " + " ".join(f"v(R{k})={vdd * bit}" for k, bit in enumerate(pattern)))
    # KLU gives the sparse solver's periods to the printed digit in a third less time
    lines.append(".options klu")
    return "\n".join(lines) + "\n"


def point_key(band, vctrl):
    """Name of a point in the control language."""
    return f"b{band}v{round(vctrl * 1000)}"


def read_lines(vdd):
    """Measures of one point's read, and `short` set while an edge of it is still missing."""
    half = vdd / 2
    return [
        *(f"let {name} = -1" for name in ("t1", "t2", "tr1", "tr2", "tf1", "tf2")),
        f"meas tran t1 when v(R0)={half} rise=2 td={SETTLE}",
        f"meas tran t2 when v(R0)={half} rise={2 + PERIODS} td={SETTLE}",
        f"meas tran tr1 when v(R0)={0.2 * vdd} rise={1 + PERIODS} td={SETTLE}",
        "if tr1 > 0", f"  meas tran tr2 when v(R0)={0.8 * vdd} rise=1 td=$&tr1", "end",
        f"meas tran tf1 when v(R0)={0.8 * vdd} fall={1 + PERIODS} td={SETTLE}",
        "if tf1 > 0", f"  meas tran tf2 when v(R0)={0.2 * vdd} fall=1 td=$&tf1", "end",
        "let short = 0",
        "if t1 <= 0 or t2 <= t1 or tr1 <= 0 or tr2 <= tr1 or tf1 <= 0 or tf2 <= tf1",
        "  let short = 1",
        "end",
        "let tnow = time[length(time) - 1]",
        "if tnow >= tlast - tstep",
        "  let short = 0",
        "end",
    ]


def point_block(band, vctrl, vdd, steps, period, expect, key=False):
    """Control lines that run one point and echo its times. The step follows the expression
    period, a period no longer than the point's own, and the run ends once the read is in, which
    takes one stop for a point of the period expect. The period goes to p_KEY, and with key the
    frequency goes to f_KEY and the point is skipped where have_KEY says that it has run."""
    bits = [(band >> k) & 1 for k in range(3)]
    name = point_key(band, vctrl)
    read = read_lines(vdd)
    out = [
        f"alter vb2 dc = {bits[2] * vdd}",
        f"alter vb1 dc = {bits[1] * vdd}",
        f"alter vb0 dc = {bits[0] * vdd}",
        f"alter vc dc = {vctrl}",
        f"let pstep = {period}",
        f"let pexp = {expect}",
        "if pexp < pstep",
        "  let pexp = pstep",
        "end",
        f"let tstep = pstep / {steps}",
        f"let tend = {SETTLE} + {STOP_PERIODS} * pexp",
        f"let tlast = {SETTLE} + {RUN_LIMIT} * pexp",
        "set tstep = $&tstep",
        "set tlast = $&tlast",
        "stop when time > $&tend",
        "tran $tstep $tlast 0 $tstep",
        *read,
        "let extensions = 0",
        "while short > 0",
        f"  let tend = tend + {EXTEND} * pexp",
        "  delete all",
        "  stop when time > $&tend",
        "  resume",
        *("  " + line for line in read),
        "  let extensions = extensions + 1",
        f"  if extensions >= {MAX_EXTENSIONS}",
        "    let short = 0",
        "  end",
        "end",
        "delete all",
        f'echo "extensions {band} {vctrl} $&extensions"',
        "let ir = 0",
        f"let p_{name} = -1",
    ]
    if key:
        out.append(f"let f_{name} = -1")
    out += [
        "if t2 > t1",
        "  meas tran ir avg i(vddr) from=t1 to=t2",
        f"  let p_{name} = (t2 - t1) / {PERIODS}",
    ]
    if key:
        out.append(f"  let f_{name} = 1 / p_{name}")
    out.append("end")
    if key:
        out.append(f"let have_{name} = 1")
    out += [
        f'echo "point {band} {vctrl} $&t1 $&t2 $&ir $&tr1 $&tr2 $&tf1 $&tf2"',
        "destroy all",
    ]
    if key:
        out = [f"if have_{name} eq 0"] + ["  " + line for line in out] + ["end"]
    return out


def operating_guess(context, band, vctrl):
    """.nodeset lines of the corner's operating point at one point, from a run of its own. Every
    point's run starts from an operating point, which takes about 200 Newton iterations from
    nothing and about 20 from this guess, with the same solution."""
    vdd = context["vdd"]
    bits = [(band >> k) & 1 for k in range(3)]
    control = [".control", *(f"alter vb{k} dc = {bits[k] * vdd}" for k in range(3)),
               f"alter vc dc = {vctrl}", "tran 1p 1p", "wrnodev guess.ic", ".endc", ".end"]
    rundir = context["workdir"] / "ring_guess"
    run_deck(rundir, f"ring operating point\n{context['header']}{context['netlist']}"
                     f"{bench_circuit(vdd, context['has_bias'], context['has_div'])}"
                     + "\n".join(control) + "\n")
    lines = []
    for line in (rundir / "guess.ic").read_text().splitlines():
        match = re.match(r"^\s*\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SystemExit(f"ring: the operating point has {match.group(1)} at {value}")
            lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not any(line.lower().startswith(".nodeset v(r0)") for line in lines):
        raise SystemExit(f"ring: no ring node in {rundir / 'guess.ic'}")
    return "\n".join(lines) + "\n"


def sweep_periods(points, index):
    """Expressions of the step period and the expected period of the sweep's point at index.

    Within a band the step follows the point before, which runs faster, and the first point of a
    band follows the first point of the band before, the fastest point run so far that is faster
    than it. The expected period scales the point before by the ratio that the band before showed
    for the same step."""
    band, vctrl = points[index]
    order = []
    for b, _ in points[:index]:
        if b not in order:
            order.append(b)
    above = [b for b in order if b != band]

    def period(b, v):
        return f"p_{point_key(b, v)}"

    if index == 0:
        return repr(FIRST_PERIOD), repr(FIRST_EXPECT)
    if points[index - 1][0] != band:
        if not above:
            return repr(FIRST_PERIOD), repr(FIRST_EXPECT)
        step = period(above[-1], vctrl)
        if len(above) < 2:
            return step, step
        return step, f"{step} * {step} / {period(above[-2], vctrl)}"
    previous = points[index - 1][1]
    step = period(band, previous)
    if not above:
        return step, step
    return step, f"{step} * {period(above[-1], vctrl)} / {period(above[-1], previous)}"


def control(points, vdd, steps):
    """One ngspice process sweeps every point, fastest first, so that each step follows a point
    that has run already."""
    # a vector made after a run goes with that run's plot at destroy, so the periods that later
    # points read are made before the first run
    out = [".control", "save v(R0) i(vddr)"]
    out += [f"let p_{point_key(*point)} = -1" for point in points]
    for index, (band, vctrl) in enumerate(points):
        out += point_block(band, vctrl, vdd, steps, *sweep_periods(points, index))
    out += ["rusage all", ".endc", ".end"]
    return "\n".join(out) + "\n"


def parse_points(log, vdd):
    """Frequency, ring power and edge times of every point in a log that has them; a point with
    edge times but no supply current, or with broken edge times, raises."""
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
    return found


def parse(log, points, vdd):
    """Frequency and ring power of every point; a missing or failed point raises."""
    found = parse_points(log, vdd)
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


def figures(table, bands, vctrls, problems=None):
    """Figures of the tuning sweep; a figure that cannot be made is a problem, raised unless a
    list collects it."""
    def problem(text):
        if problems is None:
            raise SystemExit(f"ring: {text}")
        problems.append(text)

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
    if slopes:
        result["kvco_mhz_per_v_min"] = min(slopes)
        result["kvco_mhz_per_v_max"] = max(slopes)
    else:
        problem("gain needs two or more VCTRL points")

    # rise and fall of R0, 20 to 80 %, as the longer over the shorter
    ratios = [max(rise, fall) / min(rise, fall) for _, _, rise, fall in table.values()]
    result["edge_ratio_max"] = max(ratios)

    candidates = []
    for b in bands:
        v = interpolate_vctrl(curves[b], TARGET_MHZ)
        if v is not None:
            candidates.append((abs(v - MID_WINDOW), b, v))
    if not candidates:
        problem("no band reaches 625 MHz inside the control window")
        return result
    _, band, v625 = min(candidates)
    result["band_625"] = band
    result["vctrl_625"] = v625
    for (v0, f0), (v1, f1) in zip(curves[band], curves[band][1:]):
        if v0 <= v625 <= v1:
            result["kvco_625_mhz_per_v"] = (f1 - f0) / (v1 - v0)
            p0, p1 = table[(band, v0)][1], table[(band, v1)][1]
            result["ring_power_mw"] = p0 + (p1 - p0) * (v625 - v0) / (v1 - v0)
            near = table[(band, v0)] if v625 - v0 < v1 - v625 else table[(band, v1)]
            result["rise_625_ps"] = near[2] * 1e12
            result["fall_625_ps"] = near[3] * 1e12
            break
    if "kvco_625_mhz_per_v" not in result:
        problem("625 MHz falls outside the swept points")
    return result


def pick_band(freqs):
    """Band the search of rtl/sequencer.sv acquires, from ring frequencies at VMID (MHz by band).

    The binary steps keep the highest band at or under the target, and the neighbour check takes
    the nearer of that band and the one above, a tie going up; on a table that rises with band
    this needs only that pair. The band is acquired however far it lies from the target, because
    the search leaves the reach to the acquisition. tests/test_ring_figures.py runs the RTL's
    search in Icarus on the same tables. Returns (band, None), or (None, band) when that band
    must be measured first, and raises ValueError for a table it cannot read."""
    for band, freq in freqs.items():
        if band not in BANDS or not math.isfinite(freq) or freq <= 0:
            raise ValueError(f"unreadable frequency {freq!r} at band {band!r}")
    ordered = sorted(freqs)
    for low, high in zip(ordered, ordered[1:]):
        if freqs[high] <= freqs[low]:
            raise ValueError(f"band {high} runs no faster than band {low} at VMID")

    slow = [b for b in ordered if freqs[b] <= TARGET_MHZ]
    fast = [b for b in ordered if freqs[b] > TARGET_MHZ]
    if slow and slow[-1] == BANDS[-1]:
        pair = [BANDS[-1]]
    elif fast and fast[0] == BANDS[0]:
        pair = [BANDS[0]]
    elif not slow:
        return None, fast[0] - 1
    elif not fast or fast[0] != slow[-1] + 1:
        return None, slow[-1] + 1
    else:
        pair = [slow[-1], fast[0]]

    band = min(pair, key=lambda b: (abs(freqs[b] / TARGET_MHZ - 1.0), -b))
    return band, None


def vctrl_for(curve, target=TARGET_MHZ):
    """VCTRL at which target falls on a rising three-point tuning curve [(V, MHz)].

    Inside the points it solves the parabola through them, outside it extends the chord of the
    nearer pair of points. Raises ValueError for a curve it cannot read."""
    if len(curve) != 3:
        raise ValueError(f"a tuning curve of {len(curve)} points, not three")
    (v0, f0), (v1, f1), (v2, f2) = curve
    if not all(math.isfinite(x) for point in curve for x in point):
        raise ValueError(f"unreadable tuning curve {curve!r}")
    if not (v0 < v1 < v2) or not (f0 < f1 < f2):
        raise ValueError(f"tuning curve does not rise: {curve!r}")

    # parabola f = f1 + b x + c x^2 around v1
    h0, h2 = v0 - v1, v2 - v1
    s0, s2 = (f0 - f1) / h0, (f2 - f1) / h2
    c = (s2 - s0) / (h2 - h0)
    b = s0 - c * h0
    slope0, slope2 = b + 2 * c * h0, b + 2 * c * h2

    def chord(va, fa, vb, fb):
        return va + (target - fa) * (vb - va) / (fb - fa)

    # a tangent would run away where the curve flattens, so the chords extend it
    if target < f0:
        return chord(v0, f0, v1, f1)
    if target > f2:
        return chord(v1, f1, v2, f2)
    if slope0 <= 0 or slope2 <= 0:
        # the parabola turns inside the points, so the chords serve
        if target <= f1:
            return chord(v0, f0, v1, f1)
        return chord(v1, f1, v2, f2)
    root = math.sqrt(b * b + 4 * c * (target - f1))
    x = 2 * (target - f1) / (b + root)
    return v1 + x


def hold_vctrl_needed(known, target=TARGET_MHZ):
    """The control voltage of HOLD_VCTRL still to be measured before vctrl_from can place target
    on a band's curve, from {V: MHz} of the points measured, or None.

    vctrl_for takes the chord of the nearer pair where target lies beyond the points, so the third
    point is needed only where target lies inside them."""
    low, mid, high = HOLD_VCTRL
    if mid not in known:
        return mid
    if known[mid] > target:
        if low not in known:
            return low
        if known[low] > target or high in known:
            return None
        return high
    if high not in known:
        return high
    if known[high] < target or low in known:
        return None
    return low


def vctrl_from(known, target=TARGET_MHZ):
    """VCTRL at which target falls on a band's curve, from {V: MHz} at HOLD_VCTRL: vctrl_for on
    all three points, or the chord that it would take where target lies beyond a pair. Raises
    ValueError where a point is missing or the points do not rise."""
    needed = hold_vctrl_needed(known, target)
    if needed is not None:
        raise ValueError(f"the curve has no point at {needed} V")
    if len(known) == 3:
        return vctrl_for(sorted(known.items()), target)
    (v0, f0), (v1, f1) = sorted(known.items())
    if not all(math.isfinite(x) for x in (f0, f1)) or not f0 < f1:
        raise ValueError(f"tuning curve does not rise: {sorted(known.items())!r}")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def window_margin_mv(vctrl):
    """Distance in mV from a control voltage to the nearer edge of the window, negative outside."""
    return 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)


def search_picks(vmid_freqs):
    """Band the search picks at each extreme of HOLD_PAIR."""
    picks = {}
    for extreme in HOLD_PAIR:
        band, missing = pick_band(vmid_freqs[extreme])
        if band is None:
            raise ValueError(f"band {missing} is not measured at VMID at {extreme}")
        picks[extreme] = band
    return picks


def band_hold(vmid_freqs, curves):
    """Figures of the band picked at each extreme of HOLD_PAIR and held at the other.

    vmid_freqs maps an extreme to its frequencies at VMID by band, curves maps (extreme, band)
    to its tuning curve at HOLD_VCTRL, [(V, MHz)], with the points that vctrl_from needs.
    Returns figures and picks."""
    picks = search_picks(vmid_freqs)
    result = {f"hold_band_{extreme}": band for extreme, band in picks.items()}
    margins = []
    for picked, held in (HOLD_PAIR, HOLD_PAIR[::-1]):
        vctrl = vctrl_from(dict(curves.get((held, picks[picked]), [])))
        result[f"hold_vctrl_{held}_v"] = vctrl
        margins.append(window_margin_mv(vctrl))
    result["band_hold_margin_mv"] = min(margins)
    return result, picks


def band_drift(freqs):
    """Largest over smallest of the frequencies at the extremes, less one, in per cent."""
    values = list(freqs.values())
    if not values or not all(math.isfinite(f) and f > 0 for f in values):
        raise ValueError(f"unreadable drift frequencies {freqs!r}")
    return 100.0 * (max(values) / min(values) - 1.0)


def child_cpu():
    """CPU seconds of the finished ngspice processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(rundir, deck):
    """Run one deck in its own folder; returns the log, raises on an ngspice failure. A measure
    that finds no crossing is not one, because every run measures before its read is in."""
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (rundir / "ring.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=rundir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (rundir / "ring.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"^\s*error|timestep too small|singular matrix|aborted", line, re.I)
             and not re.search(r"^\s*error: measure\s", line, re.I)]
    if proc.returncode != 0 or fatal:
        first = fatal[0].strip() if fatal else f"exit {proc.returncode}"
        raise SystemExit(f"ring: ngspice failed ({first}), see {rundir / 'ring.log'}")
    return log


def sweep_value(expression, table):
    """Value of an expression of sweep_periods, with the periods of the sweep's table."""
    tokens = expression.split()
    names = tokens[::2]
    values = []
    for name in names:
        match = re.fullmatch(r"p_b(\d)v(\d+)", name)
        values.append(1e-6 / table[(int(match.group(1)), int(match.group(2)) / 1000)][0]
                      if match else float(name))
    value = values[0]
    for operator, operand in zip(tokens[1::2], values[1:]):
        if operator == "*":
            value *= operand
        elif operator == "/":
            value /= operand
        else:
            raise ValueError(f"unreadable period expression {expression!r}")
    return value


def sweep_step(table, bands, vctrls, band, vctrl):
    """The step period and the expected period that the sweep gave a point, so that a point at
    an extreme runs with the step and stops that it had at the corner."""
    points = [(b, v) for b in sorted(bands, reverse=True) for v in sorted(vctrls, reverse=True)]
    if (band, vctrl) not in points:
        period = expected_period(table, sorted(vctrls), band, vctrl)
        return period, period
    period, expect = sweep_periods(points, points.index((band, vctrl)))
    return sweep_value(period, table), sweep_value(expect, table)


def step_period(table, bands, vctrls, band, vctrl):
    """The period from which the sweep set the step of a point."""
    return sweep_step(table, bands, vctrls, band, vctrl)[0]


def expected_period(table, vctrls, band, vctrl):
    """Period at the corner, from the sweep."""
    curve = [(v, table[(band, v)][0]) for v in vctrls]
    if vctrl <= curve[0][0]:
        freq = curve[0][1]
    elif vctrl >= curve[-1][0]:
        freq = curve[-1][1]
    else:
        for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
            if v0 <= vctrl <= v1:
                freq = f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
                break
    return 1e-6 / freq


def synthetic(point, fast):
    """A frequency on the given side of the target, rising with band and control voltage, that
    stands for a point not measured yet while a decision tree is built."""
    band, vctrl = point
    return TARGET_MHZ * ((1.5 if fast else 0.5) + 0.01 * band + 0.1 * vctrl)


def walk_needed(start):
    """The point at VMID that the search still needs, walking from band start, or None."""
    def needed(known):
        vmid = {b: f for (b, v), f in known.items() if v == MID_WINDOW}
        if start not in vmid:
            return (start, MID_WINDOW)
        band, missing = pick_band(vmid)
        return None if band is not None else (missing, MID_WINDOW)
    return needed


def hold_needed(band):
    """The point of band's curve that the hold figure still needs, or None."""
    def needed(known):
        curve = {v: f for (b, v), f in known.items() if b == band and v in HOLD_VCTRL}
        vctrl = hold_vctrl_needed(curve)
        return None if vctrl is None else (band, vctrl)
    return needed


def point_needed(point):
    """The point itself until it is measured."""
    return lambda known: None if point in known else point


def decision_tree(needed, known):
    """The points that needed asks for as a tree (point, slow, fast): the point to measure next,
    then the subtree where its frequency comes out at or under the target and the one where it
    comes out over. A branch that needed finds inconsistent, such as a band slower than the one
    below, is left out."""
    point = needed(known)
    if point is None:
        return None
    branches = []
    for fast in (False, True):
        try:
            branches.append(decision_tree(needed, {**known, point: synthetic(point, fast)}))
        except ValueError:
            branches.append(None)
    return (point, *branches)


def follow_tree(node, freqs):
    """The points that a decision tree measures where the frequencies are freqs {point: MHz}."""
    measured = []
    while node is not None:
        point, slow, fast = node
        measured.append(point)
        node = slow if 0 < freqs[point] <= TARGET_MHZ else fast
    return measured


class Extremes:
    """Points at the temperature and supply extremes. One ngspice process runs each extreme and
    pass, and its control block decides from each point's frequency which point comes next, as
    the search and the hold figure would."""

    def __init__(self, context, table, bands, vctrls, steps):
        self.context = context
        self.table = table
        self.bands = bands
        self.vctrls = vctrls
        self.steps = steps
        self.found = {}
        self.runs = 0

    def freq(self, extreme, band, vctrl):
        return self.found[(extreme, band, vctrl)][0]

    def corner_period(self, band, vctrl):
        return expected_period(self.table, self.vctrls, band, vctrl)

    def known(self, extreme):
        return {(b, v): values[0] for (e, b, v), values in self.found.items() if e == extreme}

    def render(self, extreme, node):
        """Control lines of a decision tree: each point, then the branch that its frequency
        takes against the target."""
        if node is None:
            return []
        point, slow, fast = node
        _, vdd = EXTREMES[extreme]
        period, expect = sweep_step(self.table, self.bands, self.vctrls, *point)
        corner = self.corner_period(*point)
        name = point_key(*point)
        lines = point_block(*point, vdd, self.steps, repr(period), f"{expect!r} * drift", key=True)
        lines += [f"if f_{name} > 0", f"  let drift = 1 / (f_{name} * {corner!r})", "end"]
        slow, fast = self.render(extreme, slow), self.render(extreme, fast)
        target = f"{TARGET_MHZ * 1e6:.6g}"
        if slow:
            lines += [f"if f_{name} > 0 and f_{name} <= {target}", *("  " + line for line in slow)]
            if fast:
                lines += ["else", *("  " + line for line in fast)]
            lines.append("end")
        elif fast:
            lines += [f"if f_{name} <= 0 or f_{name} > {target}", *("  " + line for line in fast),
                      "end"]
        return lines

    def measure(self, extreme, needs):
        """Run what each of needs asks for at one extreme; a point still needed after the run
        raises."""
        known = self.known(extreme)
        trees = [tree for tree in (decision_tree(needed, known) for needed in needs) if tree]
        if trees:
            self.run(extreme, known, trees)
        known = self.known(extreme)
        for needed in needs:
            point = needed(known)
            if point is not None:
                raise ValueError(f"no frequency at {extreme}, band {point[0]}, vctrl {point[1]}")

    def run(self, extreme, known, trees):
        # each extreme has its own process, so that its .ic starts from its own supply
        context = self.context
        lines = [line for tree in trees for line in self.render(extreme, tree)]
        temp, vdd = EXTREMES[extreme]
        # the first point expects the drift of a point measured here before, if there is one
        drift = 1.0
        for point, freq in known.items():
            drift = 1e-6 / freq / self.corner_period(*point)
        init = [f"let drift = {drift!r}"]
        for band in BANDS:
            for vctrl in HOLD_VCTRL:
                name = point_key(band, vctrl)
                if (band, vctrl) in known:
                    freq = known[(band, vctrl)] * 1e6
                    init += [f"let have_{name} = 1", f"let f_{name} = {freq!r}"]
                else:
                    init += [f"let have_{name} = 0", f"let f_{name} = -1"]
                init.append(f"let p_{name} = -1")
        control = [".control", "save v(R0) i(vddr)", *init, *lines, "rusage all", ".endc", ".end"]
        deck = (f"ring bench at {temp} C and {vdd} V\n"
                f"{extreme_header(context['header'], temp, vdd)}{context['netlist']}"
                f"{bench_circuit(vdd, context['has_bias'], context['has_div'])}"
                f"{context['guess']}" + "\n".join(control) + "\n")
        self.runs += 1
        log = run_deck(context["workdir"] / "ring_extremes" / f"{extreme}_run{self.runs}", deck)
        for (band, vctrl), values in parse_points(log, vdd).items():
            self.found[(extreme, band, vctrl)] = values


def vmid_column(table, vctrls, bands):
    """Frequencies at VMID of the corner's sweep, by band."""
    return {b: 1e-6 / expected_period(table, vctrls, b, MID_WINDOW) for b in bands}


def extreme_figures(context, table, bands, vctrls, steps, problems):
    """Band drift and band hold at the temperature and supply extremes. A figure that cannot be
    made is a problem, and every figure made before it is returned."""
    result = {}
    if list(bands) != list(BANDS):
        problems.append("band hold needs the sweep of every band")
        return result
    extremes = Extremes(context, table, bands, vctrls, steps)
    try:
        corner_vmid = vmid_column(table, vctrls, bands)
        drift_band, missing = pick_band(corner_vmid)
        if drift_band is None:
            raise ValueError(f"band {missing} is missing from the corner's sweep")

        def vmid_freqs(extreme):
            return {b: f for (b, v), f in extremes.known(extreme).items() if v == MID_WINDOW}

        def search(extreme):
            band, missing = pick_band(vmid_freqs(extreme))
            if band is None:
                raise ValueError(f"band {missing} is not measured at VMID at {extreme}")
            return band

        # the search walks from the drift band at each extreme of HOLD_PAIR, and the run at the
        # second also holds the band picked at the first, so only the pick at the second needs
        # another run at the first
        first, second = HOLD_PAIR
        walk = walk_needed(drift_band)
        extremes.measure(first, [walk])
        extremes.measure(second, [walk, hold_needed(search(first))])
        extremes.measure(first, [hold_needed(search(second))])
        for extreme in EXTREMES:
            if extreme not in HOLD_PAIR:
                extremes.measure(extreme, [point_needed((drift_band, MID_WINDOW))])

        drift = {e: extremes.freq(e, drift_band, MID_WINDOW) for e in EXTREMES}
        result["drift_band"] = drift_band
        for extreme, freq in drift.items():
            result[f"drift_{extreme}_mhz"] = freq
        result["band_drift_pct"] = band_drift(drift)

        # the corner's own temperature and supply, where it is an extreme, repeats the sweep
        for extreme, (temp, vdd) in EXTREMES.items():
            if temp == context["temp"] and vdd == context["vdd"] and MID_WINDOW in vctrls:
                repeat = 100.0 * (drift[extreme] / table[(drift_band, MID_WINDOW)][0] - 1.0)
                result["extreme_repeat_pct"] = repeat
                if abs(repeat) > REPEAT_PCT:
                    problems.append(f"the {extreme} run gives {repeat:+.3f} % against the sweep "
                                    f"at band {drift_band} and VMID")

        vmid = {extreme: vmid_freqs(extreme) for extreme in HOLD_PAIR}
        picks = search_picks(vmid)
        curves = {}
        for picked, held in (HOLD_PAIR, HOLD_PAIR[::-1]):
            band = picks[picked]
            curves[(held, band)] = sorted((v, f) for (b, v), f in extremes.known(held).items()
                                          if b == band and v in HOLD_VCTRL)
        hold, _ = band_hold(vmid, curves)
        result.update(hold)
    except (ValueError, SystemExit) as error:
        problems.append(str(error).removeprefix("ring: "))
    result["extreme_points"] = len(extremes.found)
    result["extreme_runs"] = extremes.runs
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "ss_hot", "ff_cold"))
    parser.add_argument("--vdd", type=float, help="override the corner's supply (outside signoff)")
    parser.add_argument("--temp", type=float, help="override the corner's temperature (outside signoff)")
    parser.add_argument("--bands", type=int, nargs="*", default=list(BANDS))
    parser.add_argument("--vctrl", type=float, nargs="*", default=list(VCTRL_POINTS))
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE)
    parser.add_argument("--no-hold", action="store_true",
                        help="skip the band-hold and band-drift runs at the extremes")
    parser.add_argument("--out", default="/tmp/ring_bench")
    args = parser.parse_args()

    context = setup(args)
    workdir, vdd, corner = context["workdir"], context["vdd"], context["corner"]
    bands = sorted(args.bands)
    vctrls = sorted(args.vctrl)

    # tuning sweep at the corner
    points = [(b, v) for b in reversed(bands) for v in reversed(vctrls)]
    context["guess"] = operating_guess(context, *points[len(points) // 2])
    deck = (f"ring tuning bench\n{context['header']}{context['netlist']}"
            f"{bench_circuit(vdd, context['has_bias'], context['has_div'])}{context['guess']}"
            f"{control(points, vdd, args.steps)}")
    log = run_deck(workdir / "ring", deck)
    table = parse(log, points, vdd)

    with (workdir / "tuning.csv").open("w", newline="") as f:
        f.write(f"# generated by benches/ring.py, corner {corner}, schematic\n")
        writer = csv.writer(f)
        writer.writerow(["band", "vctrl_v", "freq_mhz", "ring_power_mw", "rise_ps", "fall_ps"])
        for (band, vctrl), (freq, power, rise, fall) in sorted(table.items()):
            writer.writerow([band, vctrl, f"{freq:.2f}", f"{power:.4f}",
                             f"{rise * 1e12:.1f}", f"{fall * 1e12:.1f}"])

    print("ibrg fed by " + ("the bias block" if context["has_bias"] else "a bench 10 uA source"))
    print("div load is " + ("the div block" if context["has_div"] else "an inverter gate on PH5 and CKW"))
    problems = []
    sweep_cpu = child_cpu()
    for name, value in figures(table, bands, vctrls, problems).items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"sweep_cpu_s = {sweep_cpu:.4g}", flush=True)

    if not args.no_hold:
        for name, value in extreme_figures(context, table, bands, vctrls, args.steps,
                                           problems).items():
            print(f"{name} = {value:.4g}", flush=True)
        print(f"extreme_cpu_s = {child_cpu() - sweep_cpu:.4g}", flush=True)

    for text in problems:
        print(f"ring: {text}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
