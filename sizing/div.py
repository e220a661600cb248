"""Divider sizes: TSPC flops for 1.4 GHz at ff_cold, the feedback gate and the select driver."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

SIZES = {
    "tspc input stage (p series / n)": (1.0, 0.5),
    "tspc precharge and evaluate (p / n)": (1.0, 1.0),
    "tspc output latch (p / n)": (1.0, 1.0),
    "tspc static reset pull-up (p)": 0.5,
    "select enable flop on cke": "as the tspc flops",
    "decode nor (n / p)": (0.5, 2.0),
    "loop, ckw and enable inverters (n / p)": (0.5, 1.0),
    "feedback nand (n / p)": (1.0, 1.0),
    "feedback output inverter (n / p)": (1.0, 2.0),
    # the pull-up on cks closes the window, so it matches the stack of three that opens it
    "select nand of three (n / p on cks / p on ens and refok)": (3.0, 4.0, 2.0),
    "select driver (n / p)": (4.0, 8.0),
}
SEL_LOAD = 30e-15
F_MAX = 1.4e9


def main():
    for name, size in SIZES.items():
        print(f"{name:40s} {size}")
    stage = gmid.delay("ff_cold", 1.0, 2.0, 0.15, 2)
    budget = 0.5 / F_MAX
    print(f"enable path budget at {F_MAX / 1e9:.1f} GHz: {budget * 1e12:.0f} ps (half a period after ckw falls)")
    print(f"enable path, four stages at ff_cold from the table: {4 * stage * 1e12:.0f} ps")
    quarter = 0.375 / F_MAX
    print(f"select enable: cke rises 135 degrees after PRE moves and 135 degrees before cks rises, "
          f"{quarter * 1e12:.0f} ps each at {F_MAX / 1e9:.1f} GHz against {2 * stage * 1e12:.0f} ps of flop")
    slow = gmid.delay("ss_hot", 1.0, 2.0, 0.15, 4)
    print(f"select driver: {SEL_LOAD * 1e15:.0f} fF on a 4/8 um inverter is fanout 4, "
          f"{slow * 1e12:.0f} ps a stage at ss_hot")


if __name__ == "__main__":
    main()
