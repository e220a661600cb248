"""Ring sizes: starving reference, head and foot units, band slices and the VCTRL converter.

Prints the sizes that netlist/ring.spice uses and exits non-zero when the netlist and the computed
sizes disagree. netlist/ring.spice is maintained by hand.
"""

import re
import sys
from pathlib import Path

import numpy as np

import gmid
import kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "ring.spice"

IBRG = 10e-6
IBRG_SS_HOT = 8.9e-6            # bias bench, where the headroom binds
BIAS_MIRROR_HEADROOM = 0.55     # VDS left to the bias block's output cascode at IBRG
# The starving references run at twice the current of one diode unit, with the converter doubled
# to match, which halves the noise power of their own devices referred to VCTRL and doubles the
# speed of NB and PB.
REFERENCE_UNITS = 2
FIXED_COPIES = 4 * REFERENCE_UNITS    # fixed share of the starving reference, in IBRG units
CONVERTER_COPIES = 3                  # converter share, in units of its drain current
TAIL = IBRG * REFERENCE_UNITS         # converter tail, split in two halves
PAIR_W = 4.0                          # converter pair unit width, one unit per REFERENCE_UNITS
LINEAR_RANGE = 0.53             # VCTRL - VMID over which the pair stays linear (V)
BASE_UNITS = 5
BAND_UNITS = (1, 2, 4)
FOOT_DIODE_W = 5.0
HEAD_DIODE_W = 12.5             # 2.5x the foot diode for the pfet's mobility
# Unit widths were set by scratch sweeps of the ring for equal rise and fall: the foot sits at
# 0.2 to 0.4 V and needs a larger share of its diode than the head does of its own.
FOOT_UNIT_W = 1.55
HEAD_UNIT_W = 2.7
RES_SHEET = 319.0               # res_high_po ohms a square
RES_W = 0.35
GRID = 0.05
# IBRG filter of the copies' gates, far below the loop's bandwidth
FILTER_RESISTANCE = 1.0e6
FILTER_CAP_SIDE = 22.0          # cap_mim_m3_1 square, about 1 pF
MIM_DENSITY = 2.0e-15           # F per um2


def gm_id_at(device, corner, length, density):
    """gm/ID at which a device carries density (A/um)."""
    ratios = np.linspace(4, 24, 201)
    densities = np.array([gmid.gmid(device, corner, length, r)["id_per_um"] for r in ratios])
    return float(np.interp(np.log(density), np.log(densities[::-1]), ratios[::-1]))


def diode_width():
    """IBRG diode: widest |VGS| at ss_hot leaves the bias output its headroom at 1.71 V."""
    vdd = kit.CORNERS["ss_hot"]["vdd"]
    for width in np.arange(1.0, 20.0, 0.5):
        ratio = gm_id_at("pfet_01v8", "ss_hot", 1.0, IBRG_SS_HOT / width)
        vgs = gmid.gmid("pfet_01v8", "ss_hot", 1.0, ratio)["vgs"]
        if vdd - vgs >= BIAS_MIRROR_HEADROOM:
            return float(width), ratio, vgs
    raise SystemExit("ring sizing: no IBRG diode width leaves the bias output its headroom")


def degeneration():
    """Resistor between the split tails for a linear range of LINEAR_RANGE, and its length."""
    ratio = gm_id_at("nfet_01v8_lvt", "tt", 1.0, TAIL / 2 / (PAIR_W * REFERENCE_UNITS))
    gm = ratio * TAIL / 2
    # I1 = TAIL/2 + dV / (R + 2/gm) reaches TAIL at dV = LINEAR_RANGE
    resistance = 2 * LINEAR_RANGE / TAIL - 2 / gm
    length = resistance / RES_SHEET * RES_W
    return ratio, gm, resistance, length


def netlist_sizes(text, cell):
    block = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S).group(0)
    sizes = {}
    for line in block.splitlines():
        match = re.match(r"^x(\w+)\s.*?\sw=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)), int(match.group(4) or 1))
        match = re.match(r"^x(\w+)\s.*res_high_po\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)), 1)
    return sizes


def main():
    text = NETLIST.read_text()
    bias = netlist_sizes(text, "ring_bias")
    quarter = netlist_sizes(text, "ring_quarter")
    stage = netlist_sizes(text, "ring_stage")
    failures = []

    def expect(have, name, width, length, mult=1):
        got = have.get(name)
        if got is None or abs(got[0] - width) > 0.051 or abs(got[1] - length) > 1e-6 or got[2] != mult:
            failures.append(f"{name}: netlist {got}, computed {(width, length, mult)}")

    # starving reference from IBRG
    width, ratio, vgs = diode_width()
    print(f"IBRG diode pfet_01v8 at least w={width} l=1.0 (gm/id {ratio:.1f}, |vgs| {vgs:.2f} V at ss_hot)")
    used = bias.get("pd", (0, 0, 0))[0]
    if used < width:
        failures.append(f"pd: netlist w={used} is narrower than {width}, short of headroom at ss_hot")
    expect(bias, "pf", used, 1.0, FIXED_COPIES)
    expect(bias, "pvm", used, 1.0, CONVERTER_COPIES * REFERENCE_UNITS)
    expect(bias, "pv", used, 1.0, REFERENCE_UNITS)
    expect(bias, "pt", used, 1.0, REFERENCE_UNITS)
    expect(bias, "n1", PAIR_W, 1.0, REFERENCE_UNITS)
    expect(bias, "n2", PAIR_W, 1.0, REFERENCE_UNITS)
    reference = FIXED_COPIES * IBRG + CONVERTER_COPIES * TAIL / 2
    print(f"starving reference at VMID: {reference * 1e6:.0f} uA, of which the converter "
          f"{CONVERTER_COPIES * TAIL / 2 / reference:.0%}")

    # converter
    ratio, gm, resistance, length = degeneration()
    print(f"converter pair nfet_01v8_lvt w={PAIR_W:g} l=1 m={REFERENCE_UNITS} at "
          f"{TAIL / 2 * 1e6:.0f} uA: gm/id {ratio:.1f}, "
          f"1/gm {1 / gm / 1e3:.1f} kohm; degeneration {resistance / 1e3:.0f} kohm, "
          f"res_high_po w={RES_W} l={length:.0f}")
    got = bias.get("rs")
    if got is None or abs(got[1] - length) > 2:
        failures.append(f"rs: netlist {got}, computed l={length:.1f}")
    gain = CONVERTER_COPIES / (resistance + 2 / gm) / reference
    print(f"reference change over VCTRL near VMID: {gain:.2f} per volt, which a ring whose frequency "
          f"follows its current turns into about {gain * 625:.0f} MHz/V at 625 MHz")

    # copies' gate filter
    got = bias.get("rf")
    length = FILTER_RESISTANCE / RES_SHEET * RES_W
    capacitance = MIM_DENSITY * FILTER_CAP_SIDE**2
    corner = 1 / (2 * np.pi * FILTER_RESISTANCE * capacitance)
    print(f"copies' gate filter: res_high_po w={RES_W} l={length:.0f} and cap_mim_m3_1 "
          f"{FILTER_CAP_SIDE:g} um square, {corner / 1e3:.0f} kHz")
    if got is None or abs(got[1] - length) > 5:
        failures.append(f"rf: netlist {got}, computed l={length:.0f}")
    expect(bias, "cf", FILTER_CAP_SIDE, FILTER_CAP_SIDE)

    # head and foot
    foot_share = FOOT_UNIT_W / FOOT_DIODE_W
    head_share = HEAD_UNIT_W / HEAD_DIODE_W
    print(f"foot unit nfet_01v8 w={FOOT_UNIT_W} l=0.5, {foot_share:.2f} of a foot diode unit, "
          f"{foot_share * reference / REFERENCE_UNITS * 1e6:.0f} uA at VMID")
    print(f"head unit pfet_01v8 w={HEAD_UNIT_W} l=0.5, {head_share:.2f} of a head diode unit")
    expect(bias, "nc", FOOT_DIODE_W, 0.5, REFERENCE_UNITS)
    expect(bias, "np", FOOT_DIODE_W, 0.5, REFERENCE_UNITS)
    expect(bias, "pc", HEAD_DIODE_W, 0.5, REFERENCE_UNITS)
    for half in "AB":
        expect(quarter, f"fb{half}", FOOT_UNIT_W, 0.5, BASE_UNITS)
        expect(quarter, f"hb{half}", HEAD_UNIT_W, 0.5, BASE_UNITS)
        expect(stage, f"fb{half}", FOOT_UNIT_W, 0.5, 4 * BASE_UNITS)
        expect(stage, f"hb{half}", HEAD_UNIT_W, 0.5, 4 * BASE_UNITS)
        for bit, units in enumerate(BAND_UNITS):
            expect(quarter, f"f{bit}{half}", FOOT_UNIT_W, 0.5, units)
            expect(quarter, f"h{bit}{half}", HEAD_UNIT_W, 0.5, units)
            expect(stage, f"f{bit}{half}", FOOT_UNIT_W, 0.5, 4 * units)
            expect(stage, f"h{bit}{half}", HEAD_UNIT_W, 0.5, 4 * units)
    top = BASE_UNITS + sum(BAND_UNITS)
    steps = [100.0 / (BASE_UNITS + k) for k in range(sum(BAND_UNITS))]
    print(f"bands: {BASE_UNITS} to {top} units, {top / BASE_UNITS:.2f} times in current, "
          f"steps of {steps[0]:.0f} % at band 0 to {steps[-1]:.0f} % at band 7")

    if failures:
        for failure in failures:
            print("FAIL " + failure)
        sys.exit(1)
    print("netlist/ring.spice matches")


if __name__ == "__main__":
    main()
