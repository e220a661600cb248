"""Missing-reference timer: capacitor for the one-shot from the charging current and the detector threshold."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

IBMON = 5e-6
CHARGE = IBMON / 4        # half of this cell's diode, which carries half of IBMON
T_OUT = 20e-9
T_REF = 6.4e-9
STOP_LIMIT = 50e-9
MIM_PER_UM2 = 2e-15
PARASITIC = 4e-15         # switch drain, detector gate and wire on the timing node


def threshold(corner):
    """Input level at which the long detector inverter (n 0.42 / p 0.84, l 0.5) switches."""
    deck = f"""detector threshold
{kit.header(corner)}
vdd VDD 0 {{vdd}}
vin IN 0 0
xn OUT IN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.dc vin 0 1.9 0.002
.control
run
let diff = v(out) - v(in)
meas dc vth find v(in) when diff=0
echo "result $&vth"
.endc
.end
"""
    out, _ = kit.run(deck)
    return kit.result(out, f"threshold at {corner}")[0]


def main():
    trip = threshold("tt")
    capacitance = CHARGE * T_OUT / trip
    side = math.sqrt((capacitance - PARASITIC) / MIM_PER_UM2)
    print(f"charging current {CHARGE * 1e6:.2f} uA, detector threshold {trip:.3f} V at tt")
    print(f"timing capacitance {capacitance * 1e15:.1f} fF, cap_mim_m3_1 {side:.1f} x {side:.1f} um")
    for corner in ("ss_hot", "ff_cold"):
        print(f"{corner}: detector threshold {threshold(corner):.3f} V")
    print(f"the one-shot must lie between {T_REF * 1e9:.1f} ns (one reference cycle) and "
          f"{(STOP_LIMIT - T_REF / 2) * 1e9:.1f} ns (the stop limit less half a cycle)")
    per_stage = gmid.delay("tt", 0.42, 0.84, 0.15, 1)
    print(f"edge pulse: three stages at l = 0.5 um, about {3 * per_stage * (0.5 / 0.15) ** 2 * 1e12 / 4:.0f} ps"
          " by length-squared scaling of the minimum stage, with no load")


if __name__ == "__main__":
    main()
