"""Phase buffer sizes: two inverters from a ring node to 20 fF plus one divider gate."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

LENGTH = 0.15
LOAD_PAD = 20e-15
# the divider's clock input is taken as one 1/2 um inverter gate
DIV_GATE_WN, DIV_GATE_WP = 1.0, 2.0
# switching input capacitance over the table's small-signal cgg (overlap under Miller)
MILLER = 1.5


def gate_cap_per_um(device, corner="tt"):
    point = gmid.gmid(device, corner, LENGTH, 5.0)
    gm = 5.0 * point["id_per_um"]
    return MILLER * gm / (2 * math.pi * point["ft"])


def inverter_cap(wn, wp):
    return wn * gate_cap_per_um("nfet_01v8") + wp * gate_cap_per_um("pfet_01v8")


def junction(w):
    return round(w * 0.29, 4), round(2 * (w + 0.29), 4)


def chain_deck(corner, sizes):
    lines = []
    nodes = ["in", "mid", "out"]
    for k, (wn, wp) in enumerate(sizes):
        an, pn = junction(wn)
        ap, pp = junction(wp)
        a, y = nodes[k], nodes[k + 1]
        lines.append(f"xn{k} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={LENGTH} "
                     f"ad={an} as={an} pd={pn} ps={pn}")
        lines.append(f"xp{k} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LENGTH} "
                     f"ad={ap} as={ap} pd={pp} ps={pp}")
    an, pn = junction(DIV_GATE_WN)
    ap, pp = junction(DIV_GATE_WP)
    body = "\n".join(lines)
    vdd = kit.CORNERS[corner]["vdd"]
    return f"""phase buffer check
{kit.header(corner)}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 0.2n 150p 150p 0.65n 1.6n)
{body}
cpad out 0 {LOAD_PAD}
xdn dl out 0 0 sky130_fd_pr__nfet_01v8 w={DIV_GATE_WN} l=0.15 ad={an} as={an} pd={pn} ps={pn}
xdp dl out vdd vdd sky130_fd_pr__pfet_01v8 w={DIV_GATE_WP} l=0.15 ad={ap} as={ap} pd={pp} ps={pp}
.tran 1p 3.6n
.control
run
meas tran tr trig v(out) val={0.2 * vdd} rise=2 targ v(out) val={0.8 * vdd} rise=2
meas tran tf trig v(out) val={0.8 * vdd} fall=2 targ v(out) val={0.2 * vdd} fall=2
meas tran tdr trig v(in) val={vdd / 2} rise=2 targ v(out) val={vdd / 2} rise=2
meas tran tdf trig v(in) val={vdd / 2} fall=2 targ v(out) val={vdd / 2} fall=2
meas tran iavg avg i(vdd) from=1.8n to=3.4n
echo "result $&tr $&tf $&tdr $&tdf $&iavg"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="simulate the chain at every corner")
    args = parser.parse_args()

    first = (0.42, 0.84)
    c_first = inverter_cap(*first)
    c_load = LOAD_PAD + inverter_cap(DIV_GATE_WN, DIV_GATE_WP)

    # equal fanout on both stages for the least delay
    fanout = math.sqrt(c_load / c_first)
    scale = fanout * first[0]
    wn = round(scale * 2) / 2
    last = (wn, 2.5 * wn)
    print(f"gate cap nfet {gate_cap_per_um('nfet_01v8') * 1e15:.2f} fF/um, "
          f"pfet {gate_cap_per_um('pfet_01v8') * 1e15:.2f} fF/um")
    print(f"first inverter wn={first[0]} wp={first[1]} cin={c_first * 1e15:.2f} fF (ring node load)")
    print(f"load {c_load * 1e15:.1f} fF, fanout per stage {fanout:.2f}")
    print(f"last inverter wn={last[0]} wp={last[1]} cin={inverter_cap(*last) * 1e15:.2f} fF, "
          f"fanout {c_load / inverter_cap(*last):.2f}")
    table_delay = gmid.delay("tt", 1.0, 2.5, LENGTH, 4)
    print(f"table delay of a 1/2.5 um inverter at fanout 4, tt: {table_delay * 1e12:.0f} ps")

    if args.check:
        for corner in kit.CORNERS:
            out, _ = kit.run(chain_deck(corner, [first, last]))
            match = re.search(r"^result (\S+) (\S+) (\S+) (\S+) (\S+)", out, re.M)
            if not match:
                raise SystemExit(f"phase buffer check failed at {corner}")
            tr, tf, tdr, tdf, iavg = (float(x) for x in match.groups())
            vdd = kit.CORNERS[corner]["vdd"]
            power = abs(iavg) * vdd
            print(f"{corner}: rise {tr * 1e12:.0f} ps, fall {tf * 1e12:.0f} ps, "
                  f"delay {tdr * 1e12:.0f}/{tdf * 1e12:.0f} ps, {power * 1e3:.3f} mW at 625 MHz")


if __name__ == "__main__":
    main()
