#!/usr/bin/env python3
"""Plot the tuning curves of a tuning.csv written by benches/ring.py."""

import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    curves = defaultdict(list)
    with Path(path).open() as f:
        rows = csv.DictReader(line for line in f if not line.startswith("#"))
        for row in rows:
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    if not curves:
        raise SystemExit(f"plot_tuning: no rows in {path}")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="ring tuning (schematic, tt)")
    args = parser.parse_args()

    curves = read(args.csv)
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=90)
    for band, points in curves.items():
        ax.plot([v for v, _ in points], [f for _, f in points], marker=".", label=f"band {band}")

    # the specification's output range
    ax.axhspan(560, 700, color="0.9", zorder=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(args.title, fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(args.png)
    size = Path(args.png).stat().st_size
    if size > 100_000:
        raise SystemExit(f"plot_tuning: {args.png} is {size} bytes, over 100 kB")


if __name__ == "__main__":
    main()
