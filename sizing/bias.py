"""Sizes of the beta-multiplier bias: device widths from the gm/ID tables, resistor trimmed by ngspice."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

TARGET = 10e-6
LENGTH = 1.0
RATIO = 4
GMID_N = 15
GMID_P = 11


def junction(w):
    return round(w * 0.29, 4), round(2 * (w + 0.29), 4)


def fet(name, d, g, s, b, device, w, l, m=1):
    a, p = junction(w)
    mult = f" m={m}" if m > 1 else ""
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{device} w={w} l={l}{mult} "
            f"ad={a} as={a} pd={p} ps={p}")


def core(wn, wp, rlen):
    """The bias cell as netlist/bias.spice has it, without the reasons."""
    return "\n".join([
        ".subckt bias PD IBCP IBRG VDD VSS",
        fet("xmn1", "NG", "NG", "VSS", "VSS", "nfet_01v8", wn, LENGTH),
        fet("xmn2", "PG", "NG", "NS", "VSS", "nfet_01v8", wn, LENGTH, RATIO),
        f"xr1 NS VSS VSS sky130_fd_pr__res_high_po w=1 l={rlen}",
        fet("xmp1", "NG", "PG", "VDD", "VDD", "pfet_01v8", wp, LENGTH),
        fet("xmp2", "PG", "PG", "VDD", "VDD", "pfet_01v8", wp, LENGTH),
        fet("xmo1", "IBCP", "NG", "VSS", "VSS", "nfet_01v8", wn, LENGTH),
        fet("xmo2", "IBRG", "NG", "VSS", "VSS", "nfet_01v8", wn, LENGTH),
        fet("xmsu", "ST", "PD", "VDD", "VDD", "pfet_01v8", 0.42, 20),
        fet("xmsd", "ST", "NG", "VSS", "VSS", "nfet_01v8", 2, 0.5),
        fet("xmsk", "PG", "ST", "VSS", "VSS", "nfet_01v8", 1, 1),
        fet("xmsp", "ST", "PD", "VSS", "VSS", "nfet_01v8", 0.42, 0.15),
        fet("xmin", "PDB", "PD", "VSS", "VSS", "nfet_01v8", 0.42, 0.15),
        fet("xmip", "PDB", "PD", "VDD", "VDD", "pfet_01v8", 0.84, 0.15),
        fet("xmpp", "PG", "PDB", "VDD", "VDD", "pfet_01v8", 0.84, 0.15),
        fet("xmpn", "NG", "PD", "VSS", "VSS", "nfet_01v8", 0.84, 0.15),
        ".ends bias",
    ]) + "\n"


def output_current(corner, wn, wp, rlen):
    load = fet("xl1", "IBCP", "IBCP", "VDD", "VDD", "pfet_01v8", 8, 1)
    deck = f"""bias trim
{kit.header(corner)}
{core(wn, wp, rlen)}
vdd VDD 0 {{vdd}}
vpd PD 0 0
xb PD IBCP IBRG VDD 0 bias
{load}
{fet("xl2", "IBRG", "IBRG", "VDD", "VDD", "pfet_01v8", 8, 1)}
.op
.control
run
echo "result $&@m.xl1.msky130_fd_pr__pfet_01v8[id] $&i(vdd)"
.endc
.end
"""
    out, _ = kit.run(deck)
    ident, supply = kit.result(out, f"bias operating point at {corner}")
    return abs(ident), abs(supply)


def main():
    n = gmid.gmid("nfet_01v8", "tt", LENGTH, GMID_N)
    p = gmid.gmid("pfet_01v8", "tt", LENGTH, GMID_P)
    wn = round(TARGET / n["id_per_um"], 1)
    wp = round(TARGET / p["id_per_um"], 1)
    print(f"nmos gm/id {GMID_N}: {n['id_per_um'] * 1e6:.2f} uA/um, vgs {n['vgs']:.3f} V, w = {wn} um")
    print(f"pmos gm/id {GMID_P}: {p['id_per_um'] * 1e6:.2f} uA/um, vgs {p['vgs']:.3f} V, w = {wp} um")

    # weak-inversion estimate, then bisection on the resistor length at tt
    estimate = 1.3 * 0.0259 * math.log(RATIO) / TARGET
    print(f"weak-inversion estimate R = {estimate / 1e3:.1f} kohm")
    low, high = 5.0, 40.0
    for _ in range(12):
        mid = (low + high) / 2
        current, _ = output_current("tt", wn, wp, round(mid, 2))
        if current > TARGET:
            low = mid
        else:
            high = mid
    rlen = round((low + high) / 2, 1)
    print(f"res_high_po w = 1 um, l = {rlen} um")

    for corner in kit.CORNERS:
        current, supply = output_current(corner, wn, wp, rlen)
        vdd = kit.CORNERS[corner]["vdd"]
        print(f"{corner}: IBCP = {current * 1e6:.2f} uA, supply {supply * 1e6:.1f} uA, "
              f"{supply * vdd * 1e3:.3f} mW with both outputs")


if __name__ == "__main__":
    main()
