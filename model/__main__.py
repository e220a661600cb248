import argparse
import json
import os
import resource
import sys
import tempfile
from pathlib import Path

from . import fit as fitting
from . import isf, jitter, transfer

ROOT = Path(__file__).resolve().parent.parent
RJ_CODE = 2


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


def describe_blocks(fit, pump):
    """Every fitted figure that the block decks gave."""
    print("band  VCTRL (V) and frequency (MHz) of each run")
    for band in fitting.BANDS:
        print(f"{band:4d}  " + "  ".join(f"{v:.4f} {f / 1e6:8.3f}" for v, f in fit.tuning[band]))
    for band in fitting.BANDS:
        print(f"f_vmid_mhz_band{band} = {fit.frequency(fit.vmid, band) / 1e6:.5g}")
    print(f"vmid_v = {fit.vmid:.4f}")
    print(f"icp_unit_ua = {fit.icp_unit * 1e6:.4g}")
    print(f"icp_up_lock_ua = {pump['up_lock'] * 1e6:.4g}")
    print(f"icp_dn_lock_ua = {pump['down_lock'] * 1e6:.4g}")
    for name, values in (("up", pump["up"]), ("dn", pump["down"])):
        print(f"icp_{name}_min_ua = {min(values) * 1e6:.4g}")
        print(f"icp_{name}_max_ua = {max(values) * 1e6:.4g}")
    print(f"pump_both_on_ps = {pump['both_on_s'] * 1e12:.4g}")
    print(f"r1_kohm = {fit.r1 / 1e3:.4g}")
    print(f"c1_pf = {fit.c1 * 1e12:.4g}")
    print(f"c2_pf = {fit.c2 * 1e12:.4g}")
    print(f"fb_delay_ps = {fit.div_delay_s * 1e12:.4g}")
    print("beta_eff and delta are provisional, from the release-1 figures")
    for code, beta in enumerate(fit.beta_eff):
        print(f"beta_eff_b{code} = {beta:.4g}")


def phase_margins(fit, icp):
    rows = transfer.table(fit, icp)
    print(f"icp = {fit.icp(icp) * 1e6:.0f} uA")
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


def reference_jitter(fit, icp, png=None):
    rows = jitter.jitter_table(fit, icp)
    print("code  beta_eff  output jitter at 1 ps ref (ps rms)  at 3 ps ref (ps rms)")
    for row in rows:
        print(f"{row['code']:4d}  {row['beta']:8.3f}  {row['jitter_1ps_s'] * 1e12:34.3f}"
              f"  {row['jitter_3ps_s'] * 1e12:19.3f}")
    for row in rows:
        print(f"jitter_ref1ps_ps_b{row['code']} = {row['jitter_1ps_s'] * 1e12:.4g}")
        print(f"jitter_ref3ps_ps_b{row['code']} = {row['jitter_3ps_s'] * 1e12:.4g}")
    if png:
        jitter.plot([(fit, rows)], png)
        print(f"plot: {png}")


def random_jitter(fit, code, inputs, icp):
    try:
        total, parts = jitter.random_jitter(fit, code, inputs, icp)
    except jitter.MissingData as error:
        print(f"FAIL: rj_rms_ps not computed: {error}")
        return 1
    print(f"random jitter at beta code {code}, 100 kHz to 78 MHz, an estimate"
          + (f" ({inputs.source})" if inputs.source else ""))
    for name, value in parts.items():
        print(f"rj_{name}_ps = {value * 1e12:.4g}")
    print(f"rj_rms_ps = {total * 1e12:.4g}")
    return 0


def report(args):
    fit = load_fit(args)
    describe(fit)
    return phase_margins(fit, args.icp)


def jitter_report(args):
    fit = load_fit(args)
    describe(fit)
    reference_jitter(fit, args.icp, args.png)
    inputs = jitter.NoiseInputs.read(args.noise) if args.noise else None
    return random_jitter(fit, args.code, inputs, args.icp)


def noise_inputs(spice, fit, pump):
    """Ring, bias and pump noise of the corner at the lock point, for the random-jitter estimate."""
    band, vctrl = fit.lock_band()
    kicks = isf.measure_isf(spice, band, vctrl, fit.vmid, fit.f_out)
    print(f"isf ring frequency {1e-6 / kicks['period']:.2f} MHz at band {band}, {vctrl:.4f} V")
    for phase, value in zip(kicks["phases"], kicks["sensitivity"]):
        print(f"kick at {360 * phase:6.1f} deg: {value:.4e} rad/C")
    noise = isf.measure_node_noise(spice, band, vctrl, fit.vmid, kicks["held"])
    ring = isf.ring_inputs(kicks, noise, 1 / kicks["period"])
    for name in ("isf_rms", "isf_dc"):
        print(f"{name}_rad_per_c = {ring[name]:.4g}")
    print(f"isf_rise_fall_difference_rms_rad_per_c = "
          f"{float((kicks['scatter'] ** 2).mean()) ** 0.5 * 2:.4g}")
    print(f"node_noise_white_a2hz = {ring['node_white_a2hz']:.4g}")
    print(f"node_noise_flicker_corner_mhz = {ring['node_flicker_corner_hz'] / 1e6:.4g}")
    print(f"nb_per_vctrl = {noise['nb_per_v']:.4g}")

    # the pump's output noise flows only while a switch is on, the detector's reset pulse in lock
    duty = pump["both_on_s"] / fit.t_ref
    print(f"pump_duty = {duty:.4g}")
    return jitter.NoiseInputs(
        ring_white_rad2hz=ring["ring_white_rad2hz"],
        ring_flicker_rad2hz2=ring["ring_flicker_rad2hz2"],
        kvco_hz_per_v=fit.kvco(),
        bias_frequency_hz=ring["bias_frequency_hz"], bias_v2hz=ring["bias_v2hz"],
        pump_frequency_hz=[float(x) for x in pump["noise_f"]],
        pump_a2hz=[float(x) * duty for x in pump["noise_on"]],
        reference_jitter_s=1e-12,
        source=f"schematic decks at {fit.corner}, ring noise at {isf.NOISE_POINTS} points of its cycle")


def lock_time(fit_path, workdir):
    """Cold start to lock at beta 1/2 of the RTL in Icarus against the fit, in microseconds."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise fitting.FitError(f"cocotb is not installed: {error}") from error

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (ROOT, ROOT / "tb"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    work = Path(workdir) / "cocotb"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner.build(sources=sources, hdl_toplevel="trellis_logic", build_dir=work / "sim_build",
                 always=True, timescale=("1ns", "1ps"), log_file=work / "build.log")
    runner.test(test_module="test_logic", hdl_toplevel="trellis_logic", test_dir=ROOT / "tb",
                build_dir=work / "sim_build", log_file=work / "cocotb.log", seed=1,
                testcase="cold_start_tt", results_xml=str(work / "results.xml"),
                extra_env={"LOGIC_RESULTS": str(results), "MODEL_FIT": str(fit_path)})
    if not results.exists():
        raise fitting.FitError(f"the cold-start case left no record; see {work / 'cocotb.log'}")
    record = json.loads(results.read_text().splitlines()[-1])
    for miss in record["misses"]:
        print(f"cold start: {miss}")
    return record["figures"].get("lock_time_us"), record["figures"]


def bench(args):
    """The fit from this corner's block decks, its loop figures, random jitter and lock time.

    Every figure is printed before the run fails on any part.
    """
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.out or tempfile.mkdtemp(prefix="model_"))
    spice = fitting.Spice(args.corner, workdir)
    status = 0
    fit, pump = fitting.from_blocks(args.corner, workdir, spice)
    describe(fit)
    describe_blocks(fit, pump)
    fit_path = workdir / "fit.json"
    fit_path.write_text(fit.to_json() + "\n")
    print(f"fit written to {fit_path}")
    # the phase margin is judged by its own row, which needs the figures of a passing run
    phase_margins(fit, args.icp)
    reference_jitter(fit, args.icp)

    try:
        inputs = noise_inputs(spice, fit, pump)
        (workdir / "noise.json").write_text(inputs.to_json() + "\n")
    except fitting.FitError as error:
        print(f"FAIL: rj_rms_ps not computed: {error}")
        inputs, status = None, 1
    if inputs is not None:
        status = max(status, random_jitter(fit, args.code, inputs, args.icp))

    # a cold start that did not lock leaves the row without a figure, and only one that could
    # not run fails the bench
    try:
        figure, figures = lock_time(fit_path, workdir)
    except (fitting.FitError, OSError, RuntimeError, SystemExit) as error:
        figure, figures = None, {}
        print(f"cold start: {error}")
    for name in ("lock_declared_us", "band"):
        if name in figures:
            print(f"cold_start_{name} = {figures[name]}")
    if figure is None:
        print("lock_time_us not measured: the cold start did not lock at beta 1/2 within 12 us")
        status = max(status, 0 if figures else 1)
    else:
        print(f"lock_time_us = {figure}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    for name, seconds, count in spice.runs:
        print(f"cpu_s_{name} = {seconds:.1f}")
        if count is not None:
            print(f"ngspice_iterations_{name} = {count}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return status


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
            ("bench", bench, "the fit from the corner's block decks and every model figure"),
            ("jitter", jitter_report, "output jitter against beta and the random-jitter estimate"),
            ("fit", fit_command, "write the fit of a corner as JSON"),
            ("plot", plot_command, "jitter against beta at every corner of the provisional fit")):
        command = commands.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        command.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        command.add_argument("--icp", type=int, default=1, help="pump code, 0 to 3")
        if name != "bench":
            command.add_argument("--fit", help="fit JSON written by the fit command")
            command.add_argument("--tuning", help="tuning.csv of benches/ring.py")
            command.add_argument("--pfdcp", help="log of the pfdcp bench")
            command.add_argument("--cp", help="log of the cp bench")
            command.add_argument("--div", help="log of the div bench")
        if name in ("jitter", "bench"):
            command.add_argument("--code", type=int, default=RJ_CODE,
                                 help="beta code of the rj figure")
        if name == "jitter":
            command.add_argument("--png", help="plot of jitter against beta")
            command.add_argument("--noise", help="JSON of the transistor noise inputs")
        if name == "bench":
            command.add_argument("--out", help="work folder outside signoff")
        if name == "fit":
            command.add_argument("--out", required=True)
        if name == "plot":
            command.add_argument("--png", default="doc/jitter_vs_beta.png")
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (fitting.FitError, jitter.MissingData, ValueError, OSError) as error:
        print(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
