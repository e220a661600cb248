import argparse
import json
import os
import resource
import sys
import tempfile
from dataclasses import asdict
from pathlib import Path

from . import fit as fitting
from . import isf, jitter, transfer

ROOT = Path(__file__).resolve().parent.parent
RJ_CODE = 2
TABLES = ROOT / "doc" / "model_tables.rst"
PLOT = ROOT / "doc" / "jitter_vs_beta.png"
QUARTERS = ("0", "1/4", "1/2", "3/4", "1")


def load_fit(args):
    corner = args.corner
    if args.fit:
        return fitting.Fit.from_json(Path(args.fit).read_text())
    if any((args.tuning, args.pfdcp, args.cp, args.div)):
        return fitting.from_benches(corner, args.tuning, args.pfdcp, args.cp, args.div)
    return fitting.committed(corner)


def describe(fit):
    """The lock point and every figure of the fit that the loop model uses."""
    band, vctrl = fit.lock_band()
    print(f"fit: {fit.corner}, {fit.source}")
    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco() / 1e6:.4g}")
    print(f"delta_ps = {fit.delta_s * 1e12:.4g}")
    for code, beta in enumerate(fit.beta_eff):
        print(f"beta_eff_b{code} = {beta:.4g}")
    for k, tau in enumerate(fit.lag_poles_s):
        print(f"lag_pole{k + 1}_ns = {tau * 1e9:.4g}")
    if fit.lag_tail:
        print(f"lag_tail_share = {fit.lag_tail[0]:.4g}")
        print(f"lag_tail_ns = {fit.lag_tail[1] * 1e9:.4g}")
    print(f"lag_delay_ns = {fitting.lag_delay(fit) * 1e9:.4g}")
    print(f"hold_tau_ns = {fit.hold_tau_s * 1e9:.4g}")
    print(f"hold_c1_tau_ns = {fit.hold_c1_tau_s * 1e9:.4g}")
    for name in ("power_down_vctrl_v", "power_down_c1_v"):
        if getattr(fit, name) is not None:
            print(f"{name} = {getattr(fit, name):.4g}")


def describe_blocks(fit, facts):
    """Every figure that the block decks gave."""
    pump = facts["pump"]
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

    lag = facts["lag"]
    print(f"lag: VCTRL stepped {fitting.LAG_STEP_V * 1e3:.0f} mV up and down about the lock point, "
          f"{lag['step'] / 1e6:.3f} MHz held from the tuning's gain")
    print(f"lag_fit_rms_ps = {lag['rms_s'] * 1e12:.3g}")

    hold = facts["hold"]
    print(f"hold_vctrl_settle_ns = {hold['vctrl_settle_s'] * 1e9:.4g}")
    print(f"hold_c1_settle_ns = {hold['c1_settle_s'] * 1e9:.4g}")

    offset = facts["offset"]
    if offset["taken"]:
        print("offset: cells not in the configuration's netlist, from netlist/: "
              + ", ".join(offset["taken"]))
    for name, value in offset["figures"].items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"offset_{name} = {value:.6g}")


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


def noise_of(fit, path=None):
    """Noise inputs from a JSON file, else those the fit carries."""
    if path:
        return jitter.NoiseInputs.read(path)
    if not fit.noise:
        raise jitter.MissingData(f"the {fit.corner} fit carries no noise inputs")
    return jitter.NoiseInputs(**fit.noise)


def jitter_rows(fit, inputs, icp):
    """Output jitter at every beta code with 1 and 3 ps of reference jitter, each share beside
    the total."""
    rows = jitter.jitter_table(fit, inputs, icp)
    print("code  beta_eff  ring  bias  pump  ref 1 ps  total  ref 3 ps  total (ps rms)")
    for row in rows:
        print(f"{row['code']:4d}  {row['beta']:8.3f}  " + "  ".join(
            f"{row[key] * 1e12:.3f}" for key in ("ring_s", "bias_s", "pump_s", "reference_1ps_s",
                                                  "total_1ps_s", "reference_3ps_s", "total_3ps_s")))
    for row in rows:
        code = row["code"]
        for name, key in (("ring", "ring_s"), ("bias", "bias_s"), ("pump", "pump_s"),
                          ("ref1ps", "reference_1ps_s"), ("ref3ps", "reference_3ps_s"),
                          ("total_ref1ps", "total_1ps_s"), ("total_ref3ps", "total_3ps_s")):
            print(f"jitter_{name}_ps_b{code} = {row[key] * 1e12:.4g}")
    return rows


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
    try:
        inputs = noise_of(fit, args.noise)
    except jitter.MissingData as error:
        print(f"FAIL: rj_rms_ps not computed: {error}")
        return 1
    jitter_rows(fit, inputs, args.icp)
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


def compare_committed(fit):
    """How far the fit in model/params/ lies from this run's fit, as figures."""
    try:
        committed = fitting.committed(fit.corner)
    except fitting.FitError as error:
        print(f"params: {error}")
        return
    change, worst, delta = fitting.params_change(committed, fit)
    print(f"params: the committed fit differs most in {worst}")
    # to a thousandth: float noise in a rerun of the same decks reads as zero, not as 1e-9
    print(f"params_change_pct = {change:.3f}")
    print(f"params_delta_change_ps = {delta:.3f}")


def bench(args):
    """The fit from this corner's block decks, its loop figures, jitter and lock time.

    Every figure is printed before the run fails on any part.
    """
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.out or tempfile.mkdtemp(prefix="model_"))
    spice = fitting.Spice(args.corner, workdir)
    status = 0
    fit, facts = fitting.from_blocks(args.corner, workdir, spice)
    describe(fit)
    describe_blocks(fit, facts)
    if facts["offset"]["error"]:
        print(f"FAIL: offset run: {facts['offset']['error']}")
        status = 1
    if fit.provisional:
        print("FAIL: delta and beta_eff were not measured")
        status = 1

    try:
        inputs = noise_inputs(spice, fit, facts["pump"])
        fit.noise = asdict(inputs)
    except fitting.FitError as error:
        print(f"FAIL: rj_rms_ps not computed: {error}")
        inputs, status = None, 1

    fit_path = workdir / "fit.json"
    fit_path.write_text(fit.to_json() + "\n")
    print(f"fit written to {fit_path}")
    compare_committed(fit)

    # the phase margin is judged by its own row, which needs the figures of a passing run
    phase_margins(fit, args.icp)
    if inputs is not None:
        jitter_rows(fit, inputs, args.icp)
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


def params_command(args):
    """model/params/CORNER.json from the fit.json that a model bench run wrote at that corner."""
    for path in args.fits:
        fit = fitting.Fit.from_json(Path(path).read_text())
        if fit.provisional or not fit.noise or not fit.lag_poles_s:
            print(f"FAIL: {path} is an incomplete fit ({fit.source})")
            return 1
        fitting.PARAMS.mkdir(exist_ok=True)
        (fitting.PARAMS / f"{fit.corner}.json").write_text(fit.to_json() + "\n")
        print(f"params: {path} written to {fitting.PARAMS / fit.corner}.json")
    return 0


def tables_command(args):
    """doc/model_tables.rst and doc/jitter_vs_beta.png from the fits in model/params/."""
    fits = [fitting.committed(corner) for corner in fitting.CORNERS]
    results = [(fit, jitter.jitter_table(fit, noise_of(fit), args.icp)) for fit in fits]
    Path(args.rst).write_text(tables_text(fits, results, args.icp))
    jitter.plot(results, args.png)
    print(f"tables: {args.rst}, plot: {args.png}")
    return 0


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule]) + "\n"


def tables_text(fits, results, icp):
    parts = ["""..
   Generated by python3 -m model tables from model/params/, which python3 -m model params
   writes from the fit.json of model bench runs. Edit the generator in model/, not this file.

Loop model tables
=================

These figures come from the loop model in ``model/`` with the fit of each corner in
``model/params/``, which the model bench made from the block decks of that corner (schematic).
Every figure is model output, not a transistor result. The pump runs at ICP = {icp}.

Fits
----

""".format(icp=icp)]
    rows = []
    for fit in fits:
        band, vctrl = fit.lock_band()
        share, tail = fit.lag_tail if fit.lag_tail else (0.0, None)
        rows.append([fit.corner, band, f"{vctrl:.3f}", f"{fit.kvco() / 1e6:.0f}",
                     f"{fit.icp(icp) * 1e6:.1f}", f"{fit.delta_s * 1e12:.1f}",
                     ", ".join(f"{b:.2f}" for b in fit.beta_eff[1:]),
                     ", ".join(f"{tau * 1e9:.2f}" for tau in fit.lag_poles_s), f"{share:.2f}",
                     "" if tail is None else f"{tail * 1e9:.1f}",
                     f"{fit.hold_tau_s * 1e9:.0f}, {fit.hold_c1_tau_s * 1e9:.0f}"])
    parts.append(rst_table(["corner", "band", "VCTRL (V)", "Kvco (MHz/V)", "Icp (µA)", "Δ (ps)",
                            "β_eff, codes 1 to 4", "lag poles (ns)", "tail share",
                            "tail pole (ns)", "HOLD τ, VCTRL and C1 (ns)"], rows))
    parts.append("""
The lag is the response of the ring's frequency to VCTRL through the starving references. The
step passes two poles in cascade, and the tail's share of it passes a third pole as well. Under
HOLD, VCTRL and C1 approach VMID from where the powered-down pump leaves them, with time constants
that bring them within 10 mV of VMID as late after PD falls as the transistors do.

Crossover and phase margin
--------------------------

``python3 -m model report --corner CORNER`` prints these rows. The detector compares the reference
with the injected edge before its correction, so the pump loop's gain carries
(1 − z⁻¹) / (1 − (1 − β) z⁻¹), about sT / β at low frequency. The settling time constant is that of
the slowest closed-loop pole.

""")
    rows = []
    for fit in fits:
        for row in transfer.table(fit, icp):
            rows.append([fit.corner, QUARTERS[row["code"]], f"{row['beta']:.2f}",
                         f"{row['crossover_hz'] / 1e6:.3g}", f"{row['phase_margin_deg']:.1f}",
                         f"{row['settling_tau_s'] * 1e6:.2f}"])
    parts.append(rst_table(["corner", "β", "β_eff", "crossover (MHz)", "phase margin (°)",
                            "settling τ (µs)"], rows))
    parts.append("""
Jitter against β
----------------

``python3 -m model jitter --corner CORNER`` prints the output jitter at every code, integrated from
100 kHz to 78 MHz: the ring's, the starving bias's and the pump's noise through their transfer
functions, from the corner's kick, noise and pump decks, and 1 or 3 ps rms of white reference
jitter through H_ref. ``jitter_vs_beta.png`` draws the totals.

""")
    rows = []
    for fit, jitter_rows_of in results:
        for row in jitter_rows_of:
            rows.append([fit.corner, QUARTERS[row["code"]]] + [
                f"{row[key] * 1e12:.2f}" for key in ("ring_s", "bias_s", "pump_s",
                                                     "reference_1ps_s", "total_1ps_s",
                                                     "reference_3ps_s", "total_3ps_s")])
    parts.append(rst_table(["corner", "β", "ring (ps)", "bias (ps)", "pump (ps)",
                            "1 ps ref (ps)", "total (ps)", "3 ps ref (ps)", "total (ps)"], rows))
    return "".join(parts)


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
            ("params", params_command, "model/params/ from the fit.json of model bench runs"),
            ("tables", tables_command, "doc/model_tables.rst and its plot from model/params/")):
        command = commands.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        command.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        command.add_argument("--icp", type=int, default=1, help="pump code, 0 to 3")
        if name == "params":
            command.add_argument("fits", nargs="+", help="fit.json of a model bench run")
        if name not in ("bench", "tables", "params"):
            command.add_argument("--fit", help="fit JSON written by the fit command")
            command.add_argument("--tuning", help="tuning.csv of benches/ring.py")
            command.add_argument("--pfdcp", help="log of the pfdcp bench")
            command.add_argument("--cp", help="log of the cp bench")
            command.add_argument("--div", help="log of the div bench")
        if name in ("jitter", "bench"):
            command.add_argument("--code", type=int, default=RJ_CODE,
                                 help="beta code of the rj figure")
        if name == "jitter":
            command.add_argument("--noise", help="JSON of the transistor noise inputs, else the "
                                 "fit's own")
        if name == "bench":
            command.add_argument("--out", help="work folder outside signoff")
        if name == "fit":
            command.add_argument("--out", required=True)
        if name == "tables":
            command.add_argument("--rst", default=str(TABLES))
            command.add_argument("--png", default=str(PLOT))
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (fitting.FitError, jitter.MissingData, ValueError, OSError) as error:
        print(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
