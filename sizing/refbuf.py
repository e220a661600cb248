"""Reference buffer sizes: input stage, true and complement legs and the replica tap."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

SIZES = {
    "input inverter (n / p)": (6.0, 12.0),
    "complement leg inverter (n / p)": (4.0, 10.0),
    "true leg pass gate (n / p)": (4.5, 6.0),
    "inner cross pair (n / p)": (1.0, 2.0),
    "output cross pair (n / p)": (3.0, 7.0),
    "output drivers (n / p)": (14.0, 30.0),
    "logic copy, two inverters on REF_IN, not gated by PD (n / p)": (0.5, 1.0),
    "replica pad, cap_mim_m3_1 (w x l)": (3.85, 3.85),
}
# the first replica stage's inputs (four quarters merged) and 8 fF of wire
LOAD = 60e-15
DRIVER_CIN_PER_UM = 1.5e-15


def main():
    for name, size in SIZES.items():
        print(f"{name:60s} {size}")
    wn, wp = SIZES["output drivers (n / p)"]
    cin = (wn + wp) * DRIVER_CIN_PER_UM
    print(f"output driver fanout {LOAD / cin:.1f} into about {LOAD * 1e15:.0f} fF")
    print(f"table delay of one stage at fanout 2, ss_hot: {gmid.delay('ss_hot', 1.0, 2.0, 0.15, 2) * 1e12:.0f} ps")
    print("the replica pad is 33 fF: 24 fF of phase load and wire and 9 fF that put the pump's null "
          "on the injection's neutral point")
    print("the detector tap reads REFT, the second replica stage's output, through that pad's chain")


if __name__ == "__main__":
    main()
