"""Ring phase sensitivity from small charge kicks in one transient.

Prints isf_per_charge_rms and isf_per_charge_dc (rad per coulomb at ring node R0), the ratios
Gamma / q_max that the random-jitter estimate needs from the ring.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

KICK_C = 1e-15
KICK_WIDTH_S = 10e-12
CYCLES_PER_KICK = 8
SETTLE_S = 60e-9
STEP_S = 4e-12


def ring_ports(cells):
    match = re.search(r"^\.subckt\s+ring\s+((?:.*\n\+.*)*.*)$", cells, re.M | re.I)
    if not match:
        raise SystemExit("isf: no ring subcircuit")
    return match.group(1).replace("\n+", " ").split()


def deck(header, cells, vdd, band, vctrl, vmid, kicks, stop):
    nets = {"VCTRL": "VCTRL", "VMID": "VMID", "SEL": "0", "REFP": "0", "REFN": "VDD", "REFT": "REFT",
            "IBRG": "IBRG", "VDD": "VDD", "VSS": "0"}
    for k in range(3):
        nets[f"BAND{k}"] = "VDD" if (band >> k) & 1 else "0"
    for k in range(4):
        nets[f"INJ{k}"] = "0"
    for k in range(8):
        nets[f"R{k}"] = f"R{k}"
    ports = ring_ports(cells)
    unknown = [p for p in ports if p.upper() not in nets]
    if unknown:
        raise SystemExit(f"isf: ring ports {unknown} have no bench connection")
    lines = ["ring charge kicks", header, cells, f"vdd VDD 0 {vdd}", f"vc VCTRL 0 {vctrl}",
             f"vm VMID 0 {vmid}", "ibrg IBRG 0 10u",
             "xring " + " ".join(nets[p.upper()] for p in ports) + " ring"]
    for k in range(8):
        lines += [f"xph{k} R{k} PH{k} VDD 0 phbuf", f"cpad{k} PH{k} 0 20f", f"cw_r{k} R{k} 0 3f"]

    # kicks into R0 as narrow current pulses of KICK_C each
    amplitude = KICK_C / KICK_WIDTH_S
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + 1e-12:.6e} {amplitude:.6e}",
                   f"{t + KICK_WIDTH_S + 1e-12:.6e} {amplitude:.6e}",
                   f"{t + KICK_WIDTH_S + 2e-12:.6e} 0"]
    if kicks:
        lines.append(f"ikick 0 R0 pwl({' '.join(points)})")
    pattern = (1, 1, 0, 0, 0, 0, 1, 1)
    lines.append(".ic " + " ".join(f"v(R{k})={vdd * bit}" for k, bit in enumerate(pattern)))
    lines += [".option numdgt=12", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_S} {stop} 0 {STEP_S} uic", "wrdata r0.txt v(R0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(workdir, name, text):
    path = workdir / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (path / "isf.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "isf.sp"], cwd=path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def edges(path, vdd):
    import measure
    data = measure.read_wrdata(path, ["v(r0)"])
    return measure.crossings(data["time"], data["v(r0)"], vdd / 2, rising=True)


def main():
    import kit
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=tuple(kit.CORNERS))
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="VCTRL of 625 MHz in the band")
    parser.add_argument("--vmid", type=float, default=0.85)
    parser.add_argument("--kicks", type=int, default=32)
    parser.add_argument("--period-ns", type=float, default=1.6,
                        help="ring period at the given band and VCTRL, which spreads the kicks over one cycle")
    parser.add_argument("--out", default="/tmp/model_isf")
    args = parser.parse_args()

    vdd = kit.CORNERS[args.corner]["vdd"]
    cells = "".join((ROOT / "netlist" / f"{c}.spice").read_text() for c in ("ring", "phbuf"))
    period = args.period_ns * 1e-9
    kicks = [SETTLE_S + (k + 0.5) * CYCLES_PER_KICK * period + k * period / args.kicks
             for k in range(args.kicks)]
    workdir = Path(args.out)
    header = kit.header(args.corner)
    stop = SETTLE_S + (args.kicks + 1) * CYCLES_PER_KICK * period
    free = run(workdir, "free", deck(header, cells, vdd, args.band, args.vctrl, args.vmid, [], stop))
    kicked = run(workdir, "kicked", deck(header, cells, vdd, args.band, args.vctrl, args.vmid,
                                         kicks, stop))
    for process, name in ((free, "free"), (kicked, "kicked")):
        log = process.communicate()[0]
        (workdir / name / "isf.log").write_text(log)
        if process.returncode:
            raise SystemExit(f"isf: ngspice failed in {workdir / name}")

    reference = edges(workdir / "free" / "r0.txt", vdd)
    moved = edges(workdir / "kicked" / "r0.txt", vdd)
    count = min(len(reference), len(moved))
    shift = moved[:count] - reference[:count]
    ring_period = float(np.median(np.diff(reference[reference > SETTLE_S])))
    print(f"ring_frequency_mhz = {1e-6 / ring_period:.5g}")

    # phase step of each kick: shift just before the next kick less shift before this one
    phases, sensitivity = [], []
    for t in kicks:
        before = shift[(reference > t - 3 * ring_period) & (reference < t - ring_period)]
        after = shift[(reference > t + 3 * ring_period) & (reference < t + 6 * ring_period)]
        if not len(before) or not len(after):
            raise SystemExit(f"isf: no edges around the kick at {t * 1e9:.2f} ns")
        last = reference[reference <= t].max()
        phases.append(2 * math.pi * ((t + KICK_WIDTH_S / 2 - last) / ring_period % 1))
        step = float(np.mean(after) - np.mean(before))
        sensitivity.append(-2 * math.pi * step / ring_period / KICK_C)
    order = np.argsort(phases)
    phases, sensitivity = np.array(phases)[order], np.array(sensitivity)[order]
    for phase, value in zip(phases, sensitivity):
        print(f"kick at {math.degrees(phase):6.1f} deg: {value:.4e} rad/C")
    print(f"isf_per_charge_rms = {math.sqrt(np.mean(sensitivity**2)):.5g}")
    print(f"isf_per_charge_dc = {np.mean(sensitivity):.5g}")


if __name__ == "__main__":
    main()
