"""Detector sizes: two armed flops with data tied high, a delayed reset and matched output pairs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# widths in um, length 0.15 um
SIZES = {
    "arm pull-up pair (p)": 1.0,
    "arm reset pull-down (n)": 1.0,
    "fired node restore (p)": 2.0,
    "fire stack (n)": 1.0,
    "true-pair first inverter (n/p)": (0.5, 1.5),
    "pass gate (n/p)": (0.5, 0.6),
    "output drivers (n/p)": (1.0, 2.0),
    "reset nor (n/p)": (0.5, 2.0),
    "reset delay inverter (n/p)": (0.6, 1.2),
    "reset driver (n/p)": (0.84, 1.68),
}

# the pulse must cover the pump switches' turn-on at ss_hot and stay near 200 ps at tt
STAGES_IN_RESET_LOOP = 6


def main():
    for name, size in SIZES.items():
        print(f"{name:32s} {size}")
    per_stage = gmid.delay("tt", 1.0, 2.0, 0.15, 2)
    print(f"table delay at fanout 2, tt: {per_stage * 1e12:.0f} ps a stage")
    print(f"reset loop of {STAGES_IN_RESET_LOOP} stages: about {STAGES_IN_RESET_LOOP * per_stage * 1e12:.0f} ps"
          " before the heavier reset loads")


if __name__ == "__main__":
    main()
