"""Ring sizes from the gm/ID tables and a DC sweep of the starving reference.

Prints the sizes that netlist/ring.spice uses and exits non-zero when the netlist and the
computed sizes disagree or a check fails. netlist/ring.spice is maintained by hand.
"""

import re
import sys
from pathlib import Path

import numpy as np

import gmid
import kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "ring.spice"
CORNERS = ("tt", "ss_hot", "ff_cold")

IBRG = 10e-6
IBRG_MAX = 10.4e-6
BIAS_MIRROR_HEADROOM = 0.55     # VDS left to the bias block's L = 1 mirror at IBRG, 4 vdsat
UNIT_RATIO = 1.5                # foot unit / reference diode
BASE_UNITS = 4
BAND_UNITS = (1, 2, 4)
VCTRL_SHARE = (0.25, 1.2)       # (I(1.2 V) - I(0.5 V)) / I(0.5 V) of the reference, every corner
GRID = 0.05


def snap(width):
    return max(0.42, round(np.ceil(width / GRID) * GRID, 2))


def gm_id_at(device, corner, length, density):
    """gm/ID at which a device carries density (A/um)."""
    ratios = np.linspace(4, 24, 201)
    densities = np.array([gmid.gmid(device, corner, length, r)["id_per_um"] for r in ratios])
    return float(np.interp(np.log(density), np.log(densities[::-1]), ratios[::-1]))


def diode_width():
    """IBRG diode: widest |VGS| at ss_hot leaves the bias mirror its headroom at 1.71 V."""
    vdd = kit.CORNERS["ss_hot"]["vdd"]
    for width in np.arange(1.0, 20.0, 0.5):
        ratio = gm_id_at("pfet_01v8", "ss_hot", 1.0, IBRG_MAX / width)
        vgs = gmid.gmid("pfet_01v8", "ss_hot", 1.0, ratio)["vgs"]
        if vdd - vgs >= BIAS_MIRROR_HEADROOM:
            return float(width), ratio, vgs
    raise SystemExit("ring sizing: no IBRG diode width leaves the bias mirror its headroom")


def reference_sweep(netlist_text):
    """Reference diode current over VCTRL at every corner, from the netlist's own ring cell."""
    result = {}
    for corner in CORNERS:
        deck = "\n".join([
            "ring starving reference", kit.header(corner), netlist_text,
            "vdd VDD 0 {vdd}", "vc VCTRL 0 0.5", "ib IBRG 0 10u",
            "xring VCTRL 0 0 0 0 0 0 0 0 0 VDD IBRG R0 R1 R2 R3 R4 R5 R6 R7 VDD 0 ring",
            ".control", "foreach v 0.5 0.85 1.2", "alter vc dc = $v", "op",
            "print @m.xring.xbias.xnc.msky130_fd_pr__nfet_01v8[id]", "print v(xring.nb)", "end", ".endc", ".end", ""])
        out, _ = kit.run(deck)
        currents = [float(x) for x in re.findall(r"\[id\]\s*=\s*(\S+)", out)]
        gates = [float(x) for x in re.findall(r"v\(xring\.nb\)\s*=\s*(\S+)", out)]
        if len(currents) != 3 or len(gates) != 3:
            raise SystemExit(f"ring sizing: reference sweep at {corner} gave {currents} {gates}")
        result[corner] = (currents, gates)
    return result


def netlist_sizes(text):
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"^x(\w+)\s.*?\sw=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)), int(match.group(4) or 1))
    return sizes


def main():
    text = NETLIST.read_text()
    have = netlist_sizes(text)
    failures = []

    def expect(name, width, length, mult=1):
        got = have.get(name)
        if got is None or abs(got[0] - width) > 1e-6 or abs(got[1] - length) > 1e-6 or got[2] != mult:
            failures.append(f"{name}: netlist {got}, computed {(width, length, mult)}")

    # starving bias from IBRG
    width, ratio, vgs = diode_width()
    print(f"IBRG diode pfet_01v8 w={width} l=1.0 (gm/id {ratio:.1f}, |vgs| {vgs:.2f} V at ss_hot)")
    expect("pd", width, 1.0)
    expect("pm", width, 1.0)
    expect("pv", width, 1.0)
    expect("pvm", width, 1.0)

    # reference diode and foot unit
    diode_w = 0.5
    unit_w = diode_w * UNIT_RATIO
    print(f"reference diode nfet_01v8 w={diode_w} l=0.5, foot unit w={unit_w} l=0.5 (x{UNIT_RATIO})")
    expect("nc", diode_w, 0.5)
    for half in "AB":
        expect(f"fb{half}", unit_w, 0.5, BASE_UNITS)
        for bit, units in enumerate(BAND_UNITS):
            expect(f"f{bit}{half}", unit_w, 0.5, units)
    for corner in CORNERS:
        ratio = gm_id_at("nfet_01v8", corner, 0.5, IBRG / diode_w)
        print(f"  {corner}: foot unit at {UNIT_RATIO * IBRG * 1e6:.0f} uA, gm/id {ratio:.1f}, "
              f"vdsat about {2 / ratio:.2f} V")

    # measured reference over the control window
    for corner, (currents, gates) in reference_sweep(text).items():
        share = (currents[2] - currents[0]) / currents[0]
        print(f"  {corner}: reference {currents[0] * 1e6:.1f} / {currents[1] * 1e6:.1f} / "
              f"{currents[2] * 1e6:.1f} uA at VCTRL 0.5 / 0.85 / 1.2 V, share {share:.2f}, "
              f"NB {gates[0]:.2f} to {gates[2]:.2f} V")
        if not VCTRL_SHARE[0] <= share <= VCTRL_SHARE[1]:
            failures.append(f"vctrl share {share:.2f} at {corner} outside {VCTRL_SHARE}")
        if max(gates) > kit.CORNERS[corner]["vdd"] - 0.5:
            failures.append(f"NB {max(gates):.2f} V at {corner} leaves the band pass gates no headroom")

    # drivers at minimum length: two times l misses 810 MHz at ss_hot
    print("driver pfet_01v8 w=4.0 l=0.15, nfet_01v8_lvt w=2.0 l=0.15, mux 0.84 / 1.26 l=0.15")
    expect("dpA", 4.0, 0.15)
    expect("dnA", 2.0, 0.15)
    expect("tfnA", 0.84, 0.15)
    expect("tfpA", 1.26, 0.15)
    print("keeper pfet_01v8 w=0.84 l=0.3, nfet_01v8 w=0.42 l=0.3")
    expect("kpa", 0.84, 0.3)
    expect("kna", 0.42, 0.3)

    if failures:
        for failure in failures:
            print("FAIL " + failure)
        sys.exit(1)
    print("netlist/ring.spice matches")


if __name__ == "__main__":
    main()
