"""Charge pump sizes from the gm/ID tables, checked by a dc sweep of the pump over the control window."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UNIT = 10e-6    # one mirror unit; a 20 uA slice is two units
WINDOW = (0.5, 1.2)

# name: device, length, gm/id target, current, width step
DEVICES = {
    "pmos mirror (xmpr, xmps*)": ("pfet_01v8", 1.0, 12.3, UNIT, 0.5),
    "pmos cascode (xmprc, xmps*c)": ("pfet_01v8", 0.5, 14.4, UNIT, 0.5),
    "nmos mirror (xmnr, xmns*)": ("nfet_01v8", 1.0, 13.6, UNIT, 0.5),
    "nmos cascode (xmnrc, xmns*c)": ("nfet_01v8", 0.5, 17.0, UNIT, 0.5),
    "buffer input pair (xmbi*)": ("pfet_01v8_lvt", 0.5, 12.2, UNIT, 0.5),
    "buffer load unit (xmbl*, xmbo)": ("nfet_01v8", 1.0, 10.0, UNIT, 0.1),
}


def widths(corner="tt"):
    sizes = {}
    for name, (device, length, ratio, current, step) in DEVICES.items():
        point = gmid.gmid(device, corner, length, ratio)
        width = round(current / point["id_per_um"] / step) * step
        sizes[name] = (device, length, round(width, 2), ratio, point["vgs"], point["gain"])
    return sizes


def sweep(corner, code):
    """Up and down current over the window with the real bias, from netlist/cp.spice."""
    icp1, icp0 = ("{vdd}" if bit == "1" else "0" for bit in code)
    deck = f"""pump window sweep
{kit.header(corner)}
.include {ROOT / 'netlist' / 'bias.spice'}
.include {ROOT / 'netlist' / 'cp.spice'}
.include {ROOT / 'netlist' / 'lpf.spice'}
vdd VDD 0 {{vdd}}
vpd PD 0 0
xb PD IBCP IBRG IBMON VDD 0 bias
xl IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup UP 0 {{vdd}}
vupb UPB 0 0
vdn DN 0 0
vdnb DNB 0 {{vdd}}
vi1 ICP1 0 {icp1}
vi0 ICP0 0 {icp0}
vh HOLD 0 0
vc VCTRL 0 0.85
xcp UP UPB DN DNB IBCP ICP1 ICP0 HOLD VCTRL ZERO VMID VDD 0 cp
xf VCTRL ZERO 0 lpf
.control
dc vc {WINDOW[0]} {WINDOW[1]} 0.05
wrdata up.dat i(vc)
alter vup dc = 0
alter vupb dc = {kit.CORNERS[corner]['vdd']}
alter vdn dc = {kit.CORNERS[corner]['vdd']}
alter vdnb dc = 0
dc vc {WINDOW[0]} {WINDOW[1]} 0.05
wrdata dn.dat i(vc)
.endc
.end
"""
    _, workdir = kit.run(deck)
    up = np.loadtxt(workdir / "up.dat")[:, 1]
    down = -np.loadtxt(workdir / "dn.dat")[:, 1]
    if len(up) != len(down) or len(up) < 10:
        raise RuntimeError(f"incomplete sweep at {corner}")
    return up, down


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="dc sweep of netlist/cp.spice at every corner")
    args = parser.parse_args()

    print("device                          type            L     W    gm/id  vgs    gain")
    for name, (device, length, width, ratio, vgs, gain) in widths().items():
        print(f"{name:31s} {device:15s} {length:4.1f} {width:5.1f} {ratio:5.1f} {vgs:5.3f} {gain:5.0f}")
    print("slices: base 2 units, ICP0 2 units, ICP1 4 units; reference 1 unit from IBCP")
    print("buffer: tail 4 pmos units, output 20 pmos units against 20 load units")

    if args.check:
        for corner in kit.CORNERS:
            up, down = sweep(corner, "01")
            mismatch = 200 * (up - down) / (up + down)
            print(f"{corner}: up {up.min() * 1e6:.2f} to {up.max() * 1e6:.2f} uA, down "
                  f"{down.min() * 1e6:.2f} to {down.max() * 1e6:.2f} uA, mismatch "
                  f"{np.abs(mismatch).max():.2f} % over {WINDOW[0]} to {WINDOW[1]} V")


if __name__ == "__main__":
    main()
