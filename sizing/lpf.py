"""Loop filter values from the pump current, divider ratio and oscillator gain.

Usage: python3 sizing/lpf.py [--kvco MHZ_PER_V | --kvco-file PATH]
A Kvco file holds a line `kvco_mhz_per_v = NUMBER` (any `name = number` line whose name contains
"kvco"), as the ring bench prints it.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ICP = 40e-6
N = 4
F_CROSS = 3e6
ZERO_RATIO = 4      # zero at crossover / 4
POLE_RATIO = 3      # pole at 3 x crossover
MIM_DENSITY = 2e-15  # F/um^2 of cap_mim_m3_1
MIM_GROW = 0.15      # um added to each side by the kit model
C1_UNIT = 20.0       # um, side of one C1 array unit
RES_WIDTH = 1.0


def open_loop(f, icp, kvco_hz, r1, c1, c2):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * kvco_hz * z / (s * N)


def crossover(icp, kvco_hz, r1, c1, c2):
    f = np.logspace(4, 9, 20001)
    mag = np.abs(open_loop(f, icp, kvco_hz, r1, c1, c2))
    k = int(np.argmax(mag < 1))
    if k == 0:
        raise ValueError("no crossover between 10 kHz and 1 GHz")
    lo, hi = f[k - 1], f[k]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(open_loop(mid, icp, kvco_hz, r1, c1, c2)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    margin = 180 + math.degrees(np.angle(open_loop(fc, icp, kvco_hz, r1, c1, c2)))
    return fc, margin


def ideal(kvco_hz):
    """R1, C1, C2 that put the crossover at F_CROSS with the zero and pole ratios."""
    wc = 2 * math.pi * F_CROSS
    ratio = ZERO_RATIO * POLE_RATIO - 1   # C1 / C2
    def magnitude(r1):
        c1 = ZERO_RATIO / (wc * r1)
        return abs(open_loop(F_CROSS, ICP, kvco_hz, r1, c1, c1 / ratio))
    r1 = 10e3
    for _ in range(50):
        r1 /= magnitude(r1)
    c1 = ZERO_RATIO / (wc * r1)
    return r1, c1, c1 / ratio


def resistance(length):
    """res_high_po resistance at tt, from a one-volt operating point."""
    deck = f"""res_high_po value
{kit.header('tt')}
xr a 0 0 sky130_fd_pr__res_high_po w={RES_WIDTH} l={length}
va a 0 1
.op
.control
run
echo "result $&i(va)"
.endc
.end
"""
    out, _ = kit.run(deck)
    current, = kit.result(out, "resistor operating point")
    return 1 / abs(current)


def mim(side):
    return MIM_DENSITY * (side + MIM_GROW) ** 2


def read_kvco(path):
    text = Path(path).read_text()
    for line in text.splitlines():
        match = re.match(r"\s*([\w.]*kvco[\w.]*)\s*=\s*([-+0-9.eE]+)", line, re.I)
        if match:
            value = float(match.group(2))
            if not 20 <= value <= 2000:
                raise ValueError(f"{path}: Kvco {value} MHz/V is not plausible")
            return value
    raise ValueError(f"{path}: no kvco = number line")


def main():
    parser = argparse.ArgumentParser()
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--kvco", type=float, default=200.0, help="MHz/V")
    group.add_argument("--kvco-file")
    args = parser.parse_args()
    kvco = read_kvco(args.kvco_file) if args.kvco_file else args.kvco
    source = args.kvco_file or "command line or default"
    print(f"kvco = {kvco} MHz/V ({source}), icp = {ICP * 1e6:.0f} uA, N = {N}")

    r1, c1, c2 = ideal(kvco * 1e6)
    print(f"ideal: R1 = {r1 / 1e3:.2f} kohm, C1 = {c1 * 1e12:.2f} pF, C2 = {c2 * 1e12:.3f} pF")

    # R1 length from the kit resistor, secant on length
    lengths = [20.0, 40.0]
    values = [resistance(x) for x in lengths]
    for _ in range(6):
        slope = (values[-1] - values[-2]) / (lengths[-1] - lengths[-2])
        lengths.append(round(lengths[-1] + (r1 - values[-1]) / slope, 2))
        values.append(resistance(lengths[-1]))
        if abs(values[-1] - r1) < 0.002 * r1:
            break
    r1_length, r1_real = lengths[-1], values[-1]

    units = max(1, round(c1 / mim(C1_UNIT)))
    c1_real = units * mim(C1_UNIT)
    c2_side = round(math.sqrt(c2 / MIM_DENSITY) - MIM_GROW, 1)
    c2_real = mim(c2_side)
    print(f"R1: res_high_po w = {RES_WIDTH} um, l = {r1_length} um, {r1_real / 1e3:.2f} kohm at tt")
    print(f"C1: {units} x cap_mim_m3_1 {C1_UNIT} x {C1_UNIT} um, {c1_real * 1e12:.2f} pF")
    print(f"C2: cap_mim_m3_1 {c2_side} x {c2_side} um, {c2_real * 1e12:.3f} pF")
    print(f"R1 C1 = {r1_real * c1_real * 1e9:.0f} ns")

    print("kvco_mhz_per_v  crossover_mhz  phase_margin_deg")
    for k in sorted({140.0, kvco, 300.0}):
        fc, pm = crossover(ICP, k * 1e6, r1_real, c1_real, c2_real)
        print(f"{k:14.0f}  {fc / 1e6:13.2f}  {pm:16.1f}")


if __name__ == "__main__":
    main()
