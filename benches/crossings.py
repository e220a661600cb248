#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, judged by signoff against the same limits."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "trellisclock.toml"
OUT = ROOT / "build" / "crossings"

SHORT_BENCHES = ("ring", "div", "bias", "cp", "lockdet", "vcmon", "refmon")
UNJUDGED_BENCHES = ("div", "bias", "cp")

# slow and cold, fast and hot at the low supply, and the passives against the transistors
CORNERS = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
"""
CROSSED = ("ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high")


def stanzas(text):
    """The configuration cut at each table header, with the header kept."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return [part for part in parts if part.strip()]


def crossing_config():
    kept = []
    for part in stanzas(CONFIG.read_text()):
        header = part.splitlines()[0].strip()
        if header == "[[fault]]":
            continue
        if header == "[[bench]]":
            name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', part).group(1)
            if name not in SHORT_BENCHES:
                continue
        if header == "[[spec]]":
            figure = re.search(r'(?m)^figure\s*=\s*"([^".]+)\.', part).group(1)
            if figure not in SHORT_BENCHES:
                continue
        kept.append(part.rstrip() + "\n")
    return "\n".join(kept) + CORNERS


def crossed_values(path):
    """Rows of values.csv at the crossed corners."""
    lines = path.read_text().splitlines()
    return [line for line in lines[1:] if line.split(",")[1].split(" ")[0] in CROSSED]


def sim(config, bench, corner):
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{bench}_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    return run.returncode, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-only", action="store_true", help="write the configuration and stop")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "trellisclock_crossings.toml"
    config.write_text("# written by benches/crossings.py from signoff/trellisclock.toml\n"
                      + crossing_config())
    print(f"configuration {config.relative_to(ROOT)}")
    if args.write_only:
        return 0

    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "spec", "-v"],
                         cwd=ROOT, capture_output=True, text=True)
    log = OUT / "signoff.log"
    log.write_text(run.stdout + run.stderr)
    print(run.stdout[-20000:])
    print(f"signoff exit {run.returncode}, log {log.relative_to(ROOT)}")
    values = ROOT / "build" / "signoff" / "trellisclock_crossings" / "spec" / "values.csv"
    if not values.exists():
        print(f"no values at {values.relative_to(ROOT)}")
        return 1
    print("row,where,value,unit,netlist")
    for line in crossed_values(values):
        print(line)

    # benches with no row of their own print their figures only
    failed = 0
    for bench in UNJUDGED_BENCHES:
        for corner in CROSSED:
            status, log = sim(config, bench, corner)
            print(f"{bench} at {corner}: exit {status}, log {log.relative_to(ROOT)}")
            failed += status != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
