#!/usr/bin/env python3
"""Logic bench: the cocotb cases against the loop model, and the reset test, both under Icarus."""

import json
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


class BenchError(Exception):
    pass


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


def cocotb_cases(work):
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
                      extra_env={"LOGIC_RESULTS": str(results)})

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
    sys.dont_write_bytecode = True
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(work)
        cases, records = cocotb_cases(work)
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
