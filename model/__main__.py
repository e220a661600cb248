import argparse
import os
import sys
from pathlib import Path

from . import fit as fitting
from . import jitter, transfer


def load_fit(args):
    corner = args.corner
    if args.fit:
        return fitting.Fit.from_json(Path(args.fit).read_text())
    if any((args.tuning, args.pfdcp, args.cp, args.div)):
        return fitting.from_benches(corner, args.tuning, args.pfdcp, args.cp, args.div)
    return fitting.provisional(corner)


def describe(fit):
    band, vctrl = fit.lock_band()
    print(f"fit: {fit.corner}, {fit.source}")
    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco() / 1e6:.4g}")
    print(f"delta_ps = {fit.delta_s * 1e12:.4g}")


def report(args):
    fit = load_fit(args)
    describe(fit)
    rows = transfer.table(fit, args.icp)
    print(f"icp = {fit.icp(args.icp) * 1e6:.0f} uA")
    print("code  beta_eff  crossover (MHz)  phase margin (deg)  settling tau (us)"
          "  held-phase crossover (MHz)  held-phase margin (deg)")
    for row in rows:
        print(f"{row['code']:4d}  {row['beta']:8.3f}  {row['crossover_hz'] / 1e6:15.4g}"
              f"  {row['phase_margin_deg']:18.1f}  {row['settling_tau_s'] * 1e6:17.3f}"
              f"  {row['crossover_held_hz'] / 1e6:26.4g}  {row['phase_margin_held_deg']:23.1f}")
    for row in rows:
        code = row["code"]
        print(f"crossover_mhz_b{code} = {row['crossover_hz'] / 1e6:.4g}")
        print(f"phase_margin_deg_b{code} = {row['phase_margin_deg']:.4g}")
        print(f"settling_tau_us_b{code} = {row['settling_tau_s'] * 1e6:.4g}")
    worst = min(row["phase_margin_deg"] for row in rows)
    print(f"phase_margin_min_deg = {worst:.4g}")
    if worst < transfer.MIN_PHASE_MARGIN_DEG:
        print(f"FAIL: phase margin {worst:.1f} deg under {transfer.MIN_PHASE_MARGIN_DEG:.0f} deg")
        return 1
    return 0


def jitter_report(args):
    fit = load_fit(args)
    describe(fit)
    rows = jitter.jitter_table(fit, args.icp)
    print("code  beta_eff  output jitter at 1 ps ref (ps rms)  at 3 ps ref (ps rms)")
    for row in rows:
        print(f"{row['code']:4d}  {row['beta']:8.3f}  {row['jitter_1ps_s'] * 1e12:34.3f}"
              f"  {row['jitter_3ps_s'] * 1e12:19.3f}")
    for row in rows:
        print(f"jitter_ref1ps_ps_b{row['code']} = {row['jitter_1ps_s'] * 1e12:.4g}")
        print(f"jitter_ref3ps_ps_b{row['code']} = {row['jitter_3ps_s'] * 1e12:.4g}")
    if args.png:
        jitter.plot([(fit, rows)], args.png)
        print(f"plot: {args.png}")

    inputs = jitter.NoiseInputs.read(args.noise) if args.noise else None
    try:
        total, parts = jitter.random_jitter(fit, args.code, inputs, args.icp)
    except jitter.MissingData as error:
        print(f"FAIL: rj_rms_ps not computed: {error}")
        return 1
    for name, value in parts.items():
        print(f"rj_{name}_ps = {value * 1e12:.4g}")
    print(f"rj_rms_ps = {total * 1e12:.4g}")
    return 0


def bench(args):
    """Every figure of the model at one corner; fails after printing if any part fails."""
    status = report(args)
    args.png = None
    return max(status, jitter_report(args))


def plot_command(args):
    results = []
    for corner in fitting.CORNERS:
        fit = fitting.provisional(corner)
        results.append((fit, jitter.jitter_table(fit, args.icp)))
    jitter.plot(results, args.png)
    print(f"plot: {args.png}")
    return 0


def fit_command(args):
    fit = load_fit(args)
    describe(fit)
    Path(args.out).write_text(fit.to_json() + "\n")
    print(f"fit written to {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, help_text in (
            ("report", report, "crossover, phase margin and settling for every beta code"),
            ("bench", bench, "report and jitter together, for the sign-off bench"),
            ("jitter", jitter_report, "output jitter against beta and the random-jitter estimate"),
            ("fit", fit_command, "write the fit of a corner as JSON"),
            ("plot", plot_command, "jitter against beta at every corner of the provisional fit")):
        command = commands.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        command.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        command.add_argument("--icp", type=int, default=1, help="pump code, 0 to 3")
        command.add_argument("--fit", help="fit JSON written by the fit command")
        command.add_argument("--tuning", help="tuning.csv of benches/ring.py")
        command.add_argument("--pfdcp", help="log of the pfdcp bench")
        command.add_argument("--cp", help="log of the cp bench")
        command.add_argument("--div", help="log of the div bench")
        if name in ("jitter", "bench"):
            command.add_argument("--png", help="plot of jitter against beta")
            command.add_argument("--noise", help="JSON of the transistor noise inputs")
            command.add_argument("--code", type=int, default=2, help="beta code of the rj figure")
        if name == "fit":
            command.add_argument("--out", required=True)
        if name == "plot":
            command.add_argument("--png", default="doc/jitter_vs_beta.png")
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (fitting.FitError, ValueError, OSError) as error:
        print(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
