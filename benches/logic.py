#!/usr/bin/env python3
"""Logic bench: the cocotb cases against the loop model, and the reset test, both under Icarus,
with REF_LOG in power-down taken from the core's transistors."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "trellis_logic"
CORNERS = ("tt", "ss_hot", "ff_cold")
BETA_CODES = range(5)
BEFORE_STEP_S = 8e-6
AFTER_STEP_S = 16e-6

# REF_LOG of trellis_core with PD high and the reference running: the logic's outputs in OFF
# (PD and HOLD high, RSTB low, band 0, beta 0, pump code 1), 156.25 MHz through 50 ohm with
# 50 ps edges, the loads of the loop bench; five reference cycles
PD_CELLS = ("refbuf", "pfd", "cp", "lpf", "ring", "div", "bias", "phbuf", "phbuf_fb", "lockdet",
            "vcmon", "refmon", "phload", "trellis_core")
PD_REFERENCE_CYCLES = 5
T_REF = 6.4e-9
PD_DECK = """* REF_LOG of trellis_core with PD high and the reference running
.include {header}
{includes}
vsup vdd 0 {vdd}
vref ref_drv 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
rref ref_drv ref_in 50
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vinj3 inj3 0 0
vinj2 inj2 0 0
vinj1 inj1 0 0
vinj0 inj0 0 0
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}
vhold hold 0 {vdd}
vpd pd 0 {vdd}
vrstb rstb 0 0
x1 ref_in band2 band1 band0 inj3 inj2 inj1 inj0 icp1 icp0 hold pd rstb
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 vctrl vdd 0 trellis_core
{loads}
cref_log ref_log 0 5f
cdiv8 div8 0 5f
.control
set wr_singlescale
set wr_vecnames
tran 100p {stop}
wrdata ref_log_pd.txt v(ref_in) v(ref_log) i(vsup)
.endc
.end
"""


class BenchError(Exception):
    pass


def settling_time(times, errors):
    """Last time at which the error lies more than 1/e of its largest excursion from where it
    ends, with the times counted from the step."""
    if len(times) != len(errors) or len(times) < 3:
        raise ValueError(f"{len(times)} times against {len(errors)} errors")
    if not all(math.isfinite(x) for x in (*times, *errors)):
        raise ValueError("a time or error is not finite")
    final = errors[-1]
    excursion = max(abs(e - final) for e in errors)
    if not excursion > 0:
        raise ValueError("the error never moves")
    outside = [t for t, e in zip(times, errors) if abs(e - final) > excursion / math.e]

    # within a third of the record the decay ends within 5 % of where the record ends
    if outside[-1] > times[-1] / 3:
        raise ValueError(f"the error settles at {outside[-1]:.3g} s of a {times[-1]:.3g} s record")
    return outside[-1]


def beta_settling(fit, code):
    """Settling of the detector error in the loop model after a step into a beta code from the
    code beside it, with the loop settled at its lock band before the step."""
    sys.path.insert(0, str(ROOT))
    from model import Loop

    loop = Loop(fit)
    band, vctrl = fit.lock_band()
    loop.preset(band, vctrl)
    loop.beta_code = code - 1 if code else 1
    t = 0.0
    for _ in range(round(BEFORE_STEP_S / fit.t_ref)):
        t += fit.t_ref
        loop.advance(t)
    loop.beta_code = code
    step = t
    times, errors = [], []
    for _ in range(round(AFTER_STEP_S / fit.t_ref)):
        t += fit.t_ref
        loop.advance(t)
        times.append(t - step)
        errors.append(loop.error_s)
    return settling_time(times, errors)


def settling(folder):
    """The settling after a step into each beta code on every corner's fit, which sizes the
    sequencer's dwells."""
    sys.path.insert(0, str(ROOT))
    from model import Fit

    slowest = {}
    for corner in CORNERS:
        fit = Fit.from_json((Path(folder) / f"{corner}.json").read_text())
        for code in BETA_CODES:
            value = beta_settling(fit, code)
            print(f"settling_{corner}_b{code}_us = {value * 1e6:.3f}", flush=True)
            slowest[code] = max(slowest.get(code, 0.0), value)
    for code, value in slowest.items():
        print(f"dwell_b{code}_cycles = {math.ceil(value * 78.125e6)}")
    return 0


def ref_log_in_power_down(work):
    """REF_LOG as trellis_core makes it with PD high and REF_IN running, on transistors at tt:
    "follows" when it rises with every reference edge, else the rail, "0" or "1", it sits at."""
    sys.path.insert(0, str(ROOT / "sizing"))
    sys.path.insert(0, str(ROOT / "benches"))
    import kit
    import measure

    folder = work / "ref_log_pd"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header("tt"))
    vdd = kit.CORNERS["tt"]["vdd"]
    deck = PD_DECK.format(
        header=folder / "header.spice", vdd=vdd, stop=f"{PD_REFERENCE_CYCLES * T_REF:.4g}",
        includes="\n".join(f".include {ROOT / 'netlist' / f'{cell}.spice'}" for cell in PD_CELLS),
        loads="\n".join(f"cph{k} ph{k} 0 20f" for k in range(8)))
    try:
        kit.run(deck, folder)
        data = measure.read_wrdata(folder / "ref_log_pd.txt", ["v(ref_in)", "v(ref_log)", "i(vsup)"])
        t = data["time"]

        # the current that vsup delivers, from the end of the first cycle
        supply = measure.net_charge(t, -data["i(vsup)"], T_REF, t[-1]) / (t[-1] - T_REF)
    except (RuntimeError, measure.MeasureError) as error:
        raise BenchError(f"REF_LOG in power-down: {error}") from error
    reference = measure.crossings(t, data["v(ref_in)"], vdd / 2)
    rises = measure.crossings(t, data["v(ref_log)"], vdd / 2)
    level = data["v(ref_log)"]
    late = level[t > T_REF]
    print(f"REF_LOG with PD high at tt: {len(rises)} rises against {len(reference)} of REF_IN,"
          f" {late.min():.3f} to {late.max():.3f} V after the first cycle; the core's supply"
          f" {supply * 1e6:.2f} uA over cycles 2 to {PD_REFERENCE_CYCLES}")
    if len(reference) != PD_REFERENCE_CYCLES:
        raise BenchError(f"REF_LOG in power-down: REF_IN rose {len(reference)} times")
    if len(rises) == len(reference):
        return "follows"
    for rail, value in (("0", 0.0), ("1", vdd)):
        if len(rises) <= 1 and all(abs(v - value) < 0.1 * vdd for v in late):
            return rail
    raise BenchError(f"REF_LOG in power-down neither follows REF_IN nor sits at a rail"
                     f" ({len(rises)} rises, {late.min():.3f} to {late.max():.3f} V)")


def reset_test(work):
    image = work / "reset.vvp"
    sources = [str(p) for p in RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode or not found:
        raise BenchError(f"reset test gave no result (exit {run.returncode}):\n{run.stdout}")
    return int(found.group(1))


def cocotb_cases(work, ref_log_pd):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (ROOT, ROOT / "tb"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=work / "build.log")
    xml = runner.test(test_module="test_logic", hdl_toplevel=TOP, test_dir=ROOT / "tb",
                      build_dir=work / "sim_build", log_file=work / "cocotb.log", seed=1,
                      results_xml=str(work / "results.xml"),
                      extra_env={"LOGIC_RESULTS": str(results), "LOGIC_REF_LOG_PD": ref_log_pd})

    # the junit file lists every case, including one that crashed before it reported
    try:
        tree = ElementTree.parse(xml)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results: {error}") from error
    cases = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases[case.get("name")] = failed
    if not cases:
        raise BenchError(f"no cases in {xml}; see {work / 'cocotb.log'}")

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return cases, records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settling", action="store_true",
                        help="print the model's settling after each beta step, for the dwells")
    parser.add_argument("--fits", default=str(ROOT / "model" / "params"),
                        help="folder of the corner fits")
    args = parser.parse_args()
    if args.settling:
        return settling(args.fits)

    sys.dont_write_bytecode = True
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(work)
        ref_log_pd = ref_log_in_power_down(work)
        cases, records = cocotb_cases(work, ref_log_pd)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # misses, then figures
    failures = 0
    for name, failed in sorted(cases.items()):
        record = records.get(name)
        if failed:
            failures += 1
            misses = record["misses"] if record else ["crashed before it reported; see cocotb.log"]
            for miss in misses:
                print(f"miss {name}: {miss}")
        if not failed and record is None:
            print(f"logic bench: case {name} passed without a record", file=sys.stderr)
            return 1

    lock_time = records.get("cold_start_tt", {}).get("figures", {}).get("lock_time_us")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    if lock_time is not None:
        print(f"lock_time_us = {lock_time}")
    else:
        print("logic bench: the cold start at tt did not lock, so no lock time", file=sys.stderr)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
