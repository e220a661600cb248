#!/usr/bin/env python3
"""Offset under mismatch, one group of blocks at a time (outside CI).

The kit draws a transistor's mismatch as AGAUSS(0, 1, 1) times a slope over sqrt(l w mult), with
mult a parameter of the device's subcircuit that scales nothing else. A copy of the netlist gives
every transistor mult = {mmoff}, 1e12 unless its group is under test, where it is 1, so a group's
devices keep their draws and every other device is matched. With one seed the draws are the same
in every copy, since the devices are instantiated in the same order, so the groups split one
sample. Each sample runs the offset bench (`benches/pfdcp.py --seed`) at tt.

    python3 benches/breakdown.py --samples 8 --jobs 6 --dir build/breakdown
"""

import argparse
import concurrent.futures
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.fit import read_figures  # noqa: E402

OFF = "1e12"

# the divider's feedback gate with its local inverted CKW, and the tap's copy of both
FB_GATE = {"div": r"x(n|p)(ckw|ga|gb|g)\b", "refbuf": r"xr(n|p)(ckw|ga|gb|g)|xrd(n|p)"}

# name: (instances of trellis_core, {subcircuit: devices or instances inside it}, about)
GROUPS = {
    "tap": ({"xph0", "xph1", "xph2", "xph3", "xph4", "xph5", "xph6", "xph7"},
            {"refbuf": r"xr\w*", "div": FB_GATE["div"]},
            "the detector's tap, the phase buffers and the divider's feedback gate"),
    # the tap group split: R7's buffer and the tap's copy of it, stage by stage, and the gates
    # behind them
    "tap_first": (set(), {"phbuf_fb": r"x(n|p)1", "refbuf": r"xr(n|p)1"},
                  "the first stages of R7's buffer and of the tap"),
    "tap_second": (set(), {"phbuf_fb": r"x(n|p)3", "refbuf": r"xr(n|p)3"},
                   "the feedback stages of R7's buffer and of the tap"),
    "fb_gate": (set(), FB_GATE, "the divider's feedback gate and the tap's copy of it"),
    "pfd": ({"xpfd"}, {}, "the detector"),
    "pump": ({"xcp"}, {}, "the pump with its buffer"),
    "replica": (set(), {"ring": r"xrepu|xrep|xrbias|xbias"},
                "the replica stages and the ring's bias"),
}
FIGURES = ("static_phase_error_ps", "offset_no_injection_ps", "null_shift_half_ps",
           "null_after_r7_ps")


class BreakdownError(Exception):
    pass


def joined_lines(text):
    return re.sub(r"\n[ \t]*\+", " ", text).splitlines()


def is_fet(tokens):
    return (tokens[0].lower().startswith("x") and len(tokens) > 5
            and re.match(r"sky130_fd_pr__\w*fet", tokens[5], re.I))


def rewrite(text, subckts, core_instances, inside):
    """text with every fet on mult = {mmoff} and every instance handing mmoff down.

    core_instances: trellis_core's instances whose devices keep their mismatch; inside:
    {subcircuit: pattern} of devices or instances inside that subcircuit that keep it.
    """
    out, current = [], None
    for line in joined_lines(text):
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
            out.append(line.split("$")[0].rstrip() + f" mmoff={OFF}")
            continue
        if head == ".ends":
            current = None
            out.append(line)
            continue
        if current is None or not head.startswith("x"):
            out.append(line)
            continue
        kept = (current == "trellis_core" and head in core_instances) or (
            current in inside and re.fullmatch(inside[current], head))
        value = "1" if kept else "{mmoff}"
        body, _, comment = line.partition("$")
        if is_fet(tokens):
            out.append(f"{body.rstrip()} mult={value}" + (f" ${comment}" if comment else ""))
        elif any(t.lower() in subckts for t in tokens[1:] if "=" not in t):
            out.append(f"{body.rstrip()} mmoff={value}" + (f" ${comment}" if comment else ""))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def make_copy(folder, core_instances, inside):
    folder.mkdir(parents=True, exist_ok=True)
    paths = sorted((ROOT / "netlist").glob("*.spice"))
    subckts = set()
    for path in paths:
        subckts |= {m.group(1).lower() for m in
                    re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)", path.read_text(), re.I | re.M)}
    for path in paths:
        (folder / path.name).write_text(rewrite(path.read_text(), subckts, core_instances, inside))


def run(folder, seed, workdir):
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "pfdcp.py"), "--corner", "tt",
                           "--seed", str(seed), "--netlist-dir", str(folder),
                           "--dir", str(workdir)], capture_output=True, text=True, cwd=ROOT)
    workdir.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    # the bench prints its figures on stdout alone
    printed = workdir.with_suffix(".figures")
    printed.write_text(proc.stdout)
    return read_figures(printed), proc.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--groups", default="all,none,tap,pfd,pump,replica",
                        help="comma list of groups; all and none are every device and no device")
    parser.add_argument("--jobs", type=int, default=2, help="offset runs at once, one thread each")
    parser.add_argument("--dir", default="build/breakdown")
    args = parser.parse_args()

    base = Path(args.dir).resolve()
    plans = {}
    for name in args.groups.split(","):
        if name == "all":
            plans[name] = ("every device", None)
        elif name == "none":
            plans[name] = ("no device (the nominal circuit)", None)
        elif name in GROUPS:
            plans[name] = (GROUPS[name][2], GROUPS[name][:2])
        else:
            raise BreakdownError(f"unknown group {name}")
    jobs = []
    for name, (_, spec) in plans.items():
        folder = base / f"netlist_{name}"
        if name == "all":
            # mult of 1 everywhere: the plain netlist
            folder.mkdir(parents=True, exist_ok=True)
            for path in (ROOT / "netlist").glob("*.spice"):
                (folder / path.name).write_text(path.read_text())
        elif name == "none":
            make_copy(folder, set(), {})
        else:
            make_copy(folder, *spec)
        seeds = [args.first_seed] if name == "none" else range(args.first_seed,
                                                               args.first_seed + args.samples)
        jobs += [(name, seed, folder, base / f"{name}_s{seed}") for seed in seeds]

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, folder, seed, work): (name, seed)
                   for name, seed, folder, work in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, seed = futures[future]
            figures, code = future.result()
            results[(name, seed)] = (figures, code)
            value = figures.get("static_phase_error_ps")
            print(f"{name} seed {seed}: " + (f"{value:.2f} ps" if value is not None else
                                              "no offset") + ("" if code == 0 else
                                                              f" (bench exit {code})"),
                  flush=True)

    failed = 0
    print("\ngroup  samples  offset mean (ps)  sigma (ps)  no-injection sigma (ps)  "
          "null shift sigma (ps)  about")
    for name, (about, _) in plans.items():
        rows = [results[key][0] for key in sorted(results) if key[0] == name]
        values = {f: [r[f] for r in rows if f in r] for f in FIGURES}
        main_values = values["static_phase_error_ps"]
        failed += len(rows) - len(main_values)

        def sigma(xs):
            return f"{statistics.stdev(xs):.2f}" if len(xs) > 1 else "-"
        mean = f"{statistics.mean(main_values):.2f}" if main_values else "-"
        print(f"{name:8s} {len(main_values):3d}  {mean:>8s}  {sigma(main_values):>8s}  "
              f"{sigma(values['offset_no_injection_ps']):>8s}  "
              f"{sigma(values['null_shift_half_ps']):>8s}  {about}")
        for f in FIGURES:
            print(f"  {f}: " + ", ".join(f"{v:.2f}" for v in values[f]))
    if failed:
        print(f"{failed} runs gave no offset; see the logs in {base}")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        print(f"breakdown failed: {error}", file=sys.stderr)
        sys.exit(2)
