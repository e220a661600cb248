"""Monitor comparator sizes from the gm/ID tables, string lengths from the kit's resistor and the bias's current."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IBMON = 5e-6
SHARE = IBMON / 2          # vcmon and refmon carry equal diodes on IBMON
TAIL = SHARE / 4
VLOW, VHIGH = 0.55, 1.15
RES_WIDTH = 0.5

# name: device, length in the table, gm/id, current, length used
DEVICES = {
    "monitor diode and string mirror (xmd, xms)": ("pfet_01v8", 1.0, 12, SHARE, 2.0),
    "tails (xmtl, xmbp)": ("pfet_01v8", 1.0, 12, TAIL, 2.0),
    "low pair (xmil*), pmos lvt": ("pfet_01v8_lvt", 1.0, 17, TAIL / 2, 1.0),
    "low pair load and second stage (xmll*, xmsl2)": ("nfet_01v8", 1.0, 18, TAIL / 2, 1.0),
    "high pair (xmih*)": ("nfet_01v8", 1.0, 20, TAIL / 2, 1.0),
    "high pair load and second stage (xmlh*, xmsh1), pmos lvt": ("pfet_01v8_lvt", 1.0, 13, TAIL / 2, 1.0),
}


def resistor():
    """Ohms per um and the fixed part of a res_high_po of RES_WIDTH at tt."""
    deck = f"""res_high_po per length
{kit.header('tt')}
i1 0 a 1u
i2 0 b 1u
xr1 a 0 0 sky130_fd_pr__res_high_po w={RES_WIDTH} l=100
xr2 b 0 0 sky130_fd_pr__res_high_po w={RES_WIDTH} l=300
.op
.control
run
echo "result $&v(a) $&v(b)"
.endc
.end
"""
    out, _ = kit.run(deck)
    short, long = (v / 1e-6 for v in kit.result(out, "resistor"))
    per_um = (long - short) / 200
    return per_um, short - 100 * per_um


def string_current():
    """Current of the string mirror with the real bias and both monitors on IBMON, at tt."""
    deck = f"""string current
{kit.header('tt')}
.include {ROOT / 'netlist' / 'bias.spice'}
.include {ROOT / 'netlist' / 'vcmon.spice'}
.include {ROOT / 'netlist' / 'refmon.spice'}
vdd VDD 0 {{vdd}}
vpd PD 0 0
vc VCTRL 0 0.85
vr REF_LOG 0 0
xb PD IBCP IBRG IBMON VDD 0 bias
xl1 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
xl2 IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
xv VCTRL IBMON PD VLOW VHIGH VDD 0 vcmon
xr REF_LOG IBMON PD REFOK VDD 0 refmon
.op
.control
run
echo "result $&@m.xv.xms.msky130_fd_pr__pfet_01v8[id]"
.endc
.end
"""
    out, _ = kit.run(deck)
    return abs(kit.result(out, "string current")[0])


def main():
    for name, (device, table_length, ratio, current, length) in DEVICES.items():
        point = gmid.gmid(device, "tt", table_length, ratio)
        width = current / point["id_per_um"] * length / table_length
        print(f"{name:56s} {current * 1e6:5.2f} uA  gm/id {ratio}  w = {width:.2f} um at l = {length} um"
              f"  |vgs| {point['vgs']:.2f} V")

    per_um, fixed = resistor()
    current = string_current()
    print(f"res_high_po w = {RES_WIDTH} um: {per_um:.1f} ohm/um plus {fixed / 1e3:.2f} kohm")
    print(f"string current at tt: {current * 1e6:.3f} uA (design {SHARE * 1e6:.2f} uA)")
    low = (VLOW / current - fixed) / per_um
    high = ((VHIGH - VLOW) / current - fixed) / per_um
    print(f"xrl l = {low:.0f} um for {VLOW} V, xrh l = {high:.0f} um for {VHIGH - VLOW:.2f} V more")


if __name__ == "__main__":
    main()
