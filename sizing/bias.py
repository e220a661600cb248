"""Shares of the two bias cores in the ring and pump sums, from ngspice temperature sweeps."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 10e-6
PROCESSES = {"tt": "typical", "ss": "high", "ff": "low"}
SHARES = np.round(np.arange(0.32, 0.48001, 0.01), 3)


def junction(w):
    return round(w * 0.29, 4), round(2 * (w + 0.29), 4)


def with_widths(text, widths):
    for name, w in widths.items():
        w = round(w, 2)
        a, p = junction(w)
        text, count = re.subn(
            rf"^({name} \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_lvt) w=\S+ l=(\S+) ad=\S+ as=\S+ pd=\S+ ps=\S+",
            rf"\1 w={w} l=\2 ad={a} as={a} pd={p} ps={p}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{name} not found once in netlist/bias.spice")
    return text


def header(process):
    kit.CORNERS[f"sweep_{process}"] = dict(process=process, vdd=1.8, temp=27, rescap=PROCESSES[process])
    return kit.header(f"sweep_{process}")


def sweep(process, netlist):
    """Core currents, outputs and a res_high_po from -40 to 125 C at 1.8 V."""
    deck = f"""bias temperature sweep
{header(process)}
{netlist}
vdd VDD 0 1.8
xb 0 IBCP IBRG IBMON VDD 0 bias
vlc VDD LC 0
vlr VDD LR 0
xlc IBCP IBCP LC LC sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlr IBRG IBRG LR LR sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlm IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt RT 0 0 sky130_fd_pr__res_high_po w=1 l=100
vrt RT 0 1
.control
dc temp -40 125 5
wrdata sweep.dat i(vlr) i(vlc) i(vrt)
.endc
.end
"""
    _, workdir = kit.run(deck)
    data = np.loadtxt(workdir / "sweep.dat")
    if data.ndim != 2 or len(data) != 34:
        raise RuntimeError(f"incomplete temperature sweep at {process}")
    temp = data[:, 0]
    ring, pump, res = (np.abs(data[:, 2 * k + 1]) for k in range(3))
    at27 = int(np.argmin(np.abs(temp - 27)))
    return ring, pump / res, at27


def core_currents(netlist):
    """Currents of the two reference diodes at tt and 27 C."""
    probe = netlist.replace("xmp2 PA PA VDD VDD", "xmp2 PA PA SA VDD").replace(
        "xmp3 PB PB VDD VDD", "xmp3 PB PB SB VDD").replace(
        ".ends bias", "va VDD SA 0\nvb VDD SB 0\n.ends bias")
    deck = f"""bias core currents
{header('tt')}
{probe}
vdd VDD 0 1.8
xb 0 IBCP IBRG IBMON VDD 0 bias
xlc IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlr IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlm IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.op
.control
run
echo "result $&i(v.xb.va) $&i(v.xb.vb)"
.endc
.end
"""
    out, _ = kit.run(deck)
    a, b = kit.result(out, "core currents")
    return abs(a), abs(b)


def widths_for(share, core_a, core_b, prefix, scale=1.0):
    """Copy widths from xmp2 (8 um) and xmp3 (16 um) for TARGET with the share from core A."""
    return {f"{prefix}a": 8.0 * TARGET * share / core_a * scale,
            f"{prefix}b": 16.0 * TARGET * (1 - share) / core_b * scale}


def worst_drift(values, at27):
    return max(100 * abs(v / v[at27] - 1).max() for v in values)


def main():
    # core A rises with temperature and core B falls; the pump sum is judged as IBCP times a
    # res_high_po, because the pump makes VMID from it
    text = (ROOT / "netlist" / "bias.spice").read_text()
    core_a, core_b = core_currents(text)
    print(f"core A {core_a * 1e6:.2f} uA, core B {core_b * 1e6:.2f} uA at tt and 27 C")

    best = {}
    for share in SHARES:
        trial = with_widths(text, {**widths_for(share, core_a, core_b, "xmr"),
                                   **widths_for(share, core_a, core_b, "xmc")})
        rings, pumps = [], []
        for process in PROCESSES:
            ring, pump_r, at27 = sweep(process, trial)
            rings.append(ring)
            pumps.append(pump_r)
        ring_drift = worst_drift(rings, at27)
        pump_drift = worst_drift(pumps, at27)
        print(f"share {share:.2f}: IBRG drift {ring_drift:.2f} %, IBCP x R drift {pump_drift:.2f} %")
        if ring_drift < best.get("ring", (None, 1e9))[1]:
            best["ring"] = (share, ring_drift, rings[0][at27])
        if pump_drift < best.get("pump", (None, 1e9))[1]:
            best["pump"] = (share, pump_drift)

    share, drift, current = best["ring"]
    ring_w = widths_for(share, core_a, core_b, "xmr", TARGET / current)
    print(f"ring share {share:.2f}: worst IBRG drift {drift:.2f} %, "
          f"xmra w = {ring_w['xmra']:.2f} um, xmrb w = {ring_w['xmrb']:.2f} um")
    share, drift = best["pump"]
    pump_w = widths_for(share, core_a, core_b, "xmc")
    print(f"pump share {share:.2f}: worst IBCP x R drift {drift:.2f} %, "
          f"xmca w = {pump_w['xmca']:.2f} um, xmcb w = {pump_w['xmcb']:.2f} um")


if __name__ == "__main__":
    main()
