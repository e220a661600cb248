#!/usr/bin/env python3
"""Missing-reference bench: trellis_core with the reference stopped low at beta 1/2 or 1."""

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
import loop  # noqa: E402
import measure  # noqa: E402
from loop import BenchError, EDGE, T_REF  # noqa: E402
from measure import MeasureError  # noqa: E402

BETAS = {"half": ("inj1", "inj0"), "one": ("inj3", "inj2", "inj1", "inj0")}

# lock flags read this long before the next reference edge, as the lock detector bench does
FLAG_LEAD = 100e-12


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--beta", choices=sorted(BETAS), default="half")
    parser.add_argument("--vctrl-offset", type=float, default=0.0)
    parser.add_argument("--phase-error-ps", type=float, default=0.0,
                        help="first reference edge, REF_PFD minus FB")
    parser.add_argument("--beta-us", type=float, default=0.25, help="beta switched on")
    parser.add_argument("--stop-us", type=float, default=0.5, help="last reference edge")
    parser.add_argument("--gap-ns", type=float, default=300.0, help="reference held low")
    parser.add_argument("--after-cycles", type=int, default=130,
                        help="reference cycles simulated after the reference returns")
    parser.add_argument("--max-step-ps", type=float, default=32.0, help="50 steps a ring cycle")
    parser.add_argument("--select-limit-ns", type=float, default=50.0)
    parser.add_argument("--relock-ps", type=float, default=50.0)
    parser.add_argument("--relock-cycles", type=int, default=32)
    parser.add_argument("--settle-ns", type=float, default=150.0,
                        help="after REFOK falls, C2 shares its dip with C1 within this time")
    parser.add_argument("--hold-mv", type=float, default=5.0,
                        help="largest VCTRL change while the detector is held")
    parser.add_argument("--injection", choices=("watchdog", "held"), default="watchdog",
                        help="INJ dropped by the logic's watchdog in the gap, or held at beta")
    parser.add_argument("--watchdog-ns", type=float, default=60.0,
                        help="INJ low this long after the last reference edge")
    parser.add_argument("--reset-release-ns", type=float, default=3.0)
    parser.add_argument("--dir", help="work folder outside signoff")
    return parser.parse_args()


# edge arithmetic

def reference_points(delay, period, edge, vdd, last, missing, count):
    """PWL corners of a pulse train whose rising edges last+1 .. last+missing are left out.

    Edge n rises from delay + n * period and the wave is high for half a period, as the
    pulse source of loop.deck. count is the number of edges the train would have.
    """
    if missing < 1 or last < 0 or last + missing + 1 >= count:
        raise BenchError(f"edges {last + 1} to {last + missing} cannot be left out of {count}")
    points = [(0.0, 0.0)]
    for n in range(count):
        if last < n <= last + missing:
            continue
        start = delay + n * period
        points += [(start, 0.0), (start + edge, vdd),
                   (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    if points[1][0] <= 0:
        points.pop(0)
    times = [time for time, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError("reference corners are not strictly increasing")
    return points


def nearest_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, as measure.phase_errors, never raising."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not len(fb_edges):
        raise MeasureError("no feedback edges")
    place = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(place - 1, 0, len(fb_edges) - 1)] - ref_edges
    after = fb_edges[np.clip(place, 0, len(fb_edges) - 1)] - ref_edges
    return np.where(np.abs(after) < np.abs(before), after, before)


def first_run(good, cycles):
    """Index of the first of `cycles` successive true entries, or None."""
    run = 0
    for index, value in enumerate(good):
        run = run + 1 if value else 0
        if run == cycles:
            return index - cycles + 1
    return None


def first_held(errors, tolerance, cycles):
    """Index of the first of `cycles` successive errors within tolerance, or None."""
    return first_run(np.abs(np.asarray(errors, dtype=float)) <= tolerance, cycles)


def gap_frequency(edges, begin, end):
    """Mean, lowest and highest cycle frequency and the longest period of edges in (begin, end)."""
    inside = np.asarray(edges, dtype=float)
    inside = inside[(inside > begin) & (inside < end)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} ring edges in the gap, at least 3 are needed")
    spans = np.diff(inside)
    return dict(mean=(len(inside) - 1) / (inside[-1] - inside[0]), low=1 / spans.max(),
                high=1 / spans.min(), longest=spans.max(), first=inside[0], last=inside[-1])


def in_window(ref_edges, t, early, late, level, lead):
    """Both lock flags high just before the next reference edge, one entry a reference cycle.

    The flags are read lead seconds before each following edge, as the logic samples them.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 2:
        return np.zeros(0, dtype=bool)
    when = ref_edges[1:] - lead
    return (np.interp(when, t, early) > level) & (np.interp(when, t, late) > level)


def high_time(t, v, level, begin, end):
    """Time that v spends above level between begin and end, from linear crossings."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    values = np.concatenate([[np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]])
    total = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if v0 >= level and v1 >= level:
            total += t1 - t0
        elif v0 >= level or v1 >= level:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += (cross - t0) if v0 >= level else (t1 - cross)
    return total


# deck edits

def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise BenchError(f"deck has {text.count(old)} copies of the {what} line, not one")
    return text.replace(old, new)


def refstop_deck(setup, ref_delay, stop, save, output, points, beta_names):
    text = loop.deck(setup, ref_delay, stop, save, output)
    pattern = re.compile(r"^vref ref_drv 0 pulse\(.*\)$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise BenchError("deck has no single pulse source on ref_drv")
    pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    source = "vref ref_drv 0 pwl(" + "\n+ ".join(rows) + ")"
    text = pattern.sub(lambda _: source, text)

    # loop.deck switches inj1 and inj0 only
    vdd = setup["vdd"]
    for name in beta_names:
        if name in ("inj1", "inj0"):
            old = loop.control_source(name, 0, vdd, setup["beta_at"]).splitlines()[0]
        else:
            old = loop.control_source(name, 0, vdd).splitlines()[0]
        text = replace_once(text, old, injection_source(name, setup["beta_at"],
                                                        setup.get("inj_off"), vdd), name)
    return text


def injection_source(name, on, off, vdd):
    """One INJ bit high from `on`, and low again from `off` unless off is None."""
    points = [(0.0, 0.0), (on, 0.0), (on + EDGE, vdd)]
    if off is not None:
        points += [(off, vdd), (off + EDGE, 0.0)]
    wave = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"v{name} {name}_drv 0 pwl({wave})"


def main():
    args = parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    elif args.dir:
        workdir = Path(args.dir)
    else:
        workdir = Path(tempfile.mkdtemp(prefix=f"refstop_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"work folder {workdir}", file=sys.stderr)

    header, vdd, netlist, netlist_text, includes = loop.build_inputs(args, workdir, set())
    known = loop.TUNING["transistor"].get(args.corner)
    if known is None:
        raise BenchError(f"no tuning of the transistor ring at {args.corner}")
    band, vctrl625 = known
    lpf_nodes = loop.inner_nodes(loop.subckt_text(netlist_text, "lpf"), ["vctrl", "zero", "vss"])
    setup = dict(header=header, netlist=netlist, includes=includes, vdd=vdd, band=band,
                 vctrl_start=vctrl625 + args.vctrl_offset, lpf_nodes=lpf_nodes, kick_ring=True,
                 max_step=args.max_step_ps * 1e-12, reset_release=args.reset_release_ns * 1e-9)
    half = vdd / 2

    # free-running start, as the loop bench
    _, _, ref_delay = loop.first_reference(setup, workdir, args.phase_error_ps * 1e-12)

    # beta on halfway between reference edges, then the reference held low
    setup["beta_at"] = ref_delay + round((args.beta_us * 1e-6 - ref_delay) / T_REF) * T_REF + T_REF / 2
    last = round((args.stop_us * 1e-6 - ref_delay) / T_REF)
    missing = round(args.gap_ns * 1e-9 / T_REF)
    back = last + missing + 1
    count = back + args.after_cycles + 1
    stop = ref_delay + (count - 1) * T_REF + T_REF / 2
    if not setup["beta_at"] < ref_delay + last * T_REF - args.relock_cycles * T_REF:
        raise BenchError("the reference stops before 32 cycles of beta")
    points = reference_points(ref_delay, T_REF, EDGE, vdd, last, missing, count)

    # The logic's watchdog drops INJ once REFOK has passed two DIV8 flops and the inhibit
    # register, and the sequencer holds beta at 0 until lock is declared again. With INJ held
    # at beta 1, the injection locks the ring off the reference edge and the pump runs VCTRL
    # to the rail.
    if args.injection == "watchdog":
        setup["inj_off"] = ref_delay + last * T_REF + args.watchdog_ns * 1e-9
        if not args.watchdog_ns < args.gap_ns:
            raise BenchError("the watchdog acts after the reference returns")
    print(f"beta {args.beta} from {setup['beta_at'] * 1e6:.4f} us, injection {args.injection}, "
          f"last edge {last}, {missing} edges left out, stop {stop * 1e6:.4f} us", file=sys.stderr)

    save = ["v(ref_in)", "v(x1.ref_pfd)", "v(x1.fb)", "v(ph0)", "v(x1.r0)", "v(x1.xring.s0)",
            "v(x1.refok)", "v(x1.sel)", "v(vctrl)", "v(x1.up)", "v(x1.dn)", "v(x1.early)",
            "v(x1.late)"]
    text = refstop_deck(setup, ref_delay, stop, save, "refstop.txt", points, BETAS[args.beta])
    cpu = loop.run_ngspice(workdir, "refstop", text)
    data = loop.load(workdir, "refstop.txt", save, stop)
    t = data["time"]

    ref_in = measure.crossings(t, data["v(ref_in)"], half)
    ref_pfd = measure.crossings(t, data["v(x1.ref_pfd)"], half)
    fb = measure.crossings(t, data["v(x1.fb)"], half)
    ph0 = measure.crossings(t, data["v(ph0)"], half)
    select = measure.crossings(t, data["v(x1.xring.s0)"], half)
    refok_fall = measure.crossings(t, data["v(x1.refok)"], half, rising=False)
    refok_rise = measure.crossings(t, data["v(x1.refok)"], half)

    failures = []
    figures = {}
    t_last_nominal = ref_delay + last * T_REF
    t_back_nominal = ref_delay + back * T_REF
    before = ref_in[ref_in < t_last_nominal + T_REF / 2]
    after = ref_in[ref_in > t_last_nominal + T_REF / 2]
    if len(before) != last + 1 or not len(after) or after[0] < t_back_nominal:
        raise BenchError(f"REF_IN has {len(before)} edges before the gap, {last + 1} were driven")
    t_last, t_back = before[-1], after[0]
    figures["gap_ns"] = (t_back - t_last) * 1e9
    figures["first_comparison_ps"] = (ref_pfd[0] - fb[0]) * 1e12
    if abs(figures["first_comparison_ps"] - args.phase_error_ps) > 10:
        failures.append(f"first comparison is {figures['first_comparison_ps']:.1f} ps, "
                        f"not {args.phase_error_ps:.1f} ps")

    # locked state before the stop
    held = ref_pfd[(ref_pfd > setup["beta_at"]) & (ref_pfd < t_last + T_REF / 2)]
    if len(held) >= args.relock_cycles:
        errors = nearest_errors(held[-args.relock_cycles:], fb)
        figures["error_before_stop_ps"] = np.abs(errors).max() * 1e12
        flags = in_window(held[-args.relock_cycles - 1:], t, data["v(x1.early)"],
                          data["v(x1.late)"], half, FLAG_LEAD)
        figures["flags_in_window_before_stop"] = int(np.count_nonzero(flags))
    else:
        failures.append(f"{len(held)} REF_PFD edges at beta before the stop")
    window = t_last - args.relock_cycles * T_REF
    figures["selects_before_stop"] = int(np.count_nonzero((select > window) & (select <= t_last + T_REF)))
    figures["refok_falls_with_reference"] = int(np.count_nonzero(
        (refok_fall > setup["beta_at"]) & (refok_fall < t_last)))
    if figures["selects_before_stop"] < args.relock_cycles - 1:
        failures.append(f"{figures['selects_before_stop']} select pulses in the "
                        f"{args.relock_cycles} cycles before the stop; injection was not running")

    # ring in the gap
    vctrl = data["v(vctrl)"]
    figures["vctrl_at_stop_v"] = float(np.interp(t_last, t, vctrl))
    figures["vctrl_at_return_v"] = float(np.interp(t_back, t, vctrl))
    figures["vctrl_drop_mv"] = (figures["vctrl_at_stop_v"] - figures["vctrl_at_return_v"]) * 1e3
    try:
        ring = gap_frequency(ph0, t_last, t_back)
        figures["ring_gap_mean_mhz"] = ring["mean"] / 1e6
        figures["ring_gap_low_mhz"] = ring["low"] / 1e6
        figures["ring_gap_high_mhz"] = ring["high"] / 1e6
        figures["ring_gap_longest_period_ns"] = ring["longest"] * 1e9
        if ring["longest"] > T_REF or ring["first"] > t_last + T_REF or ring["last"] < t_back - T_REF:
            failures.append("PH0 stops for more than a reference period in the gap")
    except MeasureError as error:
        failures.append(f"ring in the gap: {error}")

    # injection stop
    falls = refok_fall[(refok_fall > t_last) & (refok_fall < t_back)]
    if len(falls):
        figures["refok_fall_ns"] = (falls[0] - t_last) * 1e9
        figures["dn_on_before_refok_ns"] = high_time(t, data["v(x1.dn)"], half, t_last + T_REF / 2,
                                                     falls[0]) * 1e9
        figures["up_on_before_refok_ns"] = high_time(t, data["v(x1.up)"], half, t_last + T_REF / 2,
                                                     falls[0]) * 1e9

        # detector held, pump off and VCTRL still once C2 has shared its dip
        held_low = (t > falls[0] + 1e-9) & (t < t_back)
        figures["pump_peak_while_held_v"] = float(max(data["v(x1.up)"][held_low].max(),
                                                      data["v(x1.dn)"][held_low].max()))
        if figures["pump_peak_while_held_v"] > 0.1 * vdd:
            failures.append(f"UP or DN reaches {figures['pump_peak_while_held_v']:.3f} V "
                            "while REFOK is low")
        settled = falls[0] + args.settle_ns * 1e-9
        if settled < t_back:
            figures["vctrl_hold_change_mv"] = (figures["vctrl_at_return_v"]
                                               - float(np.interp(settled, t, vctrl))) * 1e3
            figures["vctrl_hold_span_ns"] = (t_back - settled) * 1e9
            if abs(figures["vctrl_hold_change_mv"]) > args.hold_mv:
                failures.append(f"VCTRL moves {figures['vctrl_hold_change_mv']:.2f} mV while "
                                f"the detector is held, the limit is {args.hold_mv:g} mV")
        else:
            failures.append("the gap ends before C2 has shared its dip; lengthen --gap-ns")
    else:
        failures.append("REFOK does not fall in the gap")
    late = select[(select > t_last) & (select < t_back)]
    figures["selects_in_gap"] = len(late)
    earlier = select[select < t_back]
    if len(earlier):
        figures["last_select_after_stop_ns"] = (earlier[-1] - t_last) * 1e9
    else:
        failures.append("no select pulse before the return")
    if len(late) and late[-1] - t_last > args.select_limit_ns * 1e-9:
        failures.append(f"a select pulse {figures['last_select_after_stop_ns']:.1f} ns after the "
                        f"last reference edge, the limit is {args.select_limit_ns:g} ns")
    quiet = (t > t_last + args.select_limit_ns * 1e-9) & (t < t_back)
    figures["s0_peak_after_limit_v"] = float(data["v(x1.xring.s0)"][quiet].max())
    rises = refok_rise[refok_rise > t_back]
    if len(rises):
        figures["refok_rise_after_return_ns"] = (rises[0] - t_back) * 1e9
    resumed = select[select > t_back]
    if len(resumed):
        figures["first_select_after_return_ns"] = (resumed[0] - t_back) * 1e9

    # relock
    returned = ref_pfd[(ref_pfd > t_back) & (ref_pfd < t[-1] - T_REF / 2)]
    errors = nearest_errors(returned, fb)
    start = first_held(errors, args.relock_ps * 1e-12, args.relock_cycles)
    if len(errors):
        figures["error_first_after_return_ps"] = errors[0] * 1e12
        figures["error_largest_after_return_ps"] = np.abs(errors).max() * 1e12
    if start is None:
        failures.append(f"no {args.relock_cycles} successive cycles within {args.relock_ps:g} ps "
                        f"in {len(errors)} cycles after the return")
    else:
        figures["relock_us"] = (returned[start] - t_back) * 1e6
        figures["relock_cycles"] = start
        figures["error_largest_after_relock_ps"] = np.abs(errors[start:]).max() * 1e12
    flags = in_window(ref_pfd[ref_pfd > t_back], t, data["v(x1.early)"], data["v(x1.late)"],
                      half, FLAG_LEAD)
    start = first_run(flags, args.relock_cycles)
    if start is None:
        failures.append(f"the lock flags do not hold for {args.relock_cycles} cycles in "
                        f"{len(flags)} cycles after the return")
    else:
        figures["relock_flags_us"] = (ref_pfd[ref_pfd > t_back][start] - t_back) * 1e6
        figures["relock_flags_cycles"] = start
    figures["cpu_s"] = cpu
    figures["cpu_s_per_us"] = cpu / (t[-1] * 1e6)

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
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"refstop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
