"""Ring phase sensitivity from small charge kicks in one transient, and node noise from .noise."""

import argparse
import math
import re
import sys

import numpy as np

from .fit import NOISE_OPTIONS, RING_OPTIONS, FitError, Spice, instance

KICK_C = 2e-15
KICK_WIDTH_S = 10e-12
KICKS = 20
CYCLES_PER_KICK = 2
KICK_SHARE = 0.05
SKIP_CYCLES = 1.0
PERIOD_CYCLES = 4
TAIL_CYCLES = 3.2
STEPS_PER_CYCLE = 100
SETTLE_CYCLES = 12
NOISE_POINTS = 8
FLICKER_HZ = 1e6


def ring_ports(cells):
    match = re.search(r"^\.subckt\s+ring\s+((?:.*\n\+.*)*.*)$", cells, re.M | re.I)
    if not match:
        raise FitError("no ring subcircuit")
    return match.group(1).replace("\n+", " ").split()


def ring_circuit(cells, vdd, band, vctrl, vmid, held=False):
    """Ring, eight loaded phase buffers and the bias block; held puts a source on every node."""
    nets = {"VCTRL": "VCTRL", "VMID": "VMID", "SEL": "0", "REFP": "0", "REFN": "VDD",
            "REFT": "REFT", "IBRG": "IBRG", "PD": "0", "VDD": "VDD", "VSS": "0"}
    nets.update({f"BAND{k}": "VDD" if (band >> k) & 1 else "0" for k in range(3)})
    nets.update({f"INJ{k}": "0" for k in range(4)})
    nets.update({f"R{k}": f"R{k}" for k in range(8)})
    lines = [f"vdd VDD 0 {vdd}", f"vc VCTRL 0 {vctrl:.4f}", f"vm VMID 0 {vmid:.4f}",
             instance(cells, "ring", "xring", nets),
             instance(cells, "bias", "xbias", {"PD": "0", "IBCP": "IBCP", "IBRG": "IBRG",
                                               "IBMON": "IBMON", "VDD": "VDD", "VSS": "0"}),
             "xmondiode IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
             "ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xcpdiode IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
             "ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "cw_ibrg IBRG 0 5f"]
    for k in range(8):
        lines += [f"xph{k} R{k} PH{k} VDD 0 phbuf", f"cpad{k} PH{k} 0 20f", f"cw_r{k} R{k} 0 3f"]
    if held:
        lines += [f"vh{k} R{k} 0 0" for k in range(8)]
    return lines


def kick_times(period, kicks=KICKS):
    """Kicks CYCLES_PER_KICK and KICK_SHARE of a cycle apart, so that twenty of them step once
    round the cycle in order.

    The period is the fit's, and the kick deck's ring runs a few tenths of a per cent off it,
    without the divider. A scattered order such as the golden share then stacks kicks on a few
    phases, while this one only stretches or shrinks its sweep by about 40 times that error.
    """
    start = SETTLE_CYCLES * period
    spacing = CYCLES_PER_KICK + KICK_SHARE
    return [start + (k * spacing + 0.5) * period for k in range(kicks)]


def deck(cells, vdd, band, vctrl, vmid, kicks, stop, step):
    lines = ring_circuit(cells, vdd, band, vctrl, vmid)

    # kicks into R0 as narrow current pulses of KICK_C each
    amplitude = KICK_C / KICK_WIDTH_S
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + 1e-12:.6e} {amplitude:.6e}",
                   f"{t + KICK_WIDTH_S:.6e} {amplitude:.6e}",
                   f"{t + KICK_WIDTH_S + 1e-12:.6e} 0"]
    if kicks:
        lines.append(f"ikick 0 R0 pwl({' '.join(points)})")
    pattern = (1, 1, 0, 0, 0, 0, 1, 1)
    lines.append(".ic " + " ".join(f"v(R{k})={vdd * bit}" for k, bit in enumerate(pattern)))
    nodes = " ".join(f"v(R{k})" for k in range(8))
    lines += [f".option {RING_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {nodes}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata ring.txt {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    above = v >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def without_drift(edges, before, after=None):
    """Edges less the starving bias's settling, a period change of two decaying terms fitted to
    the periods before the kicks and, given after, to those after the last kick has settled.

    The ring starts from an operating point, and its period still creeps by a few tenths of a
    picosecond a cycle when the kicks start, which would read as part of the first kicks' steps.
    The ring's own start settles within a few cycles and the bias far slower. At ss_hot the slow
    term outlasts the settling time, and only the periods after the kicks show where it ends.
    """
    index = np.arange(edges.size, dtype=float)
    chosen = (index >= 2)[1:] & (edges[1:] < before)
    if after is not None:
        chosen |= edges[:-1] > after
    periods = np.diff(edges)[chosen]
    n = index[:-1][chosen] - 2
    best = None
    for fast in np.linspace(0.3, 0.7, 41):
        for slow in np.linspace(0.72, 0.97, 51):
            basis = np.vstack([np.ones_like(periods), fast**n, slow**n]).T
            coefficients = np.linalg.lstsq(basis, periods, rcond=None)[0]
            error = float(np.sum((basis @ coefficients - periods) ** 2))
            if best is None or error < best[0]:
                best = (error, fast, slow, coefficients[1], coefficients[2])
    _, fast, slow, a_fast, a_slow = best
    count = np.clip(index - 2, 0, None)
    creep = (a_fast * (1 - fast**count) / (1 - fast) + a_slow * (1 - slow**count) / (1 - slow))
    return edges - np.where(index >= 3, creep, 0.0)


def kick_steps(edges, kicks, period, times=None):
    """Time shift of the edges at each kick, from one period and one offset between kicks.

    Edges are counted in order, since a kick moves them but adds none. The edges of the first
    cycle after a kick are left out while the ring's amplitude recovers, and those before the
    last four cycles of the settling time, while the starving bias settles. Between kicks one
    clean edge gives the offset, and the period comes from the four cycles before the first kick
    and those after the last. Edges are sorted between kicks by their simulated times, which the
    creep's removal would otherwise move across a kick.
    """
    times = edges if times is None else np.asarray(times)
    bounds = [kicks[0] - PERIOD_CYCLES * period] + list(kicks) + [math.inf]
    index = np.arange(edges.size, dtype=float)
    counts, segments = [], []
    for k in range(len(bounds) - 1):
        skip = SKIP_CYCLES * period if k else 0.0
        chosen = (times > bounds[k] + skip) & (times < bounds[k + 1])
        needed = 2 if k in (0, len(bounds) - 2) else 1
        if np.count_nonzero(chosen) < needed:
            raise FitError(f"isf: under {needed} clean edges after kick {k}")
        counts.append(index[chosen])
        segments.append(edges[chosen])
    n = np.concatenate([c - c.mean() for c in counts])
    e = np.concatenate([s - s.mean() for s in segments])
    slope = float(np.sum(n * e) / np.sum(n * n))
    offsets = np.array([np.mean(s - slope * c) for s, c in zip(segments, counts)])
    return np.diff(offsets), slope


def measure_isf(spice, band, vctrl, vmid, f_ring):
    """Phase step per charge (rad/C) at the kicks' phases, and the node voltages of one cycle."""
    period = 1 / f_ring
    kicks = kick_times(period)
    stop = kicks[-1] + (SKIP_CYCLES + TAIL_CYCLES) * period
    spice.run("isf", deck(spice.cells, spice.vdd, band, vctrl, vmid, kicks, stop,
                          period / STEPS_PER_CYCLE))
    data = np.loadtxt(spice.workdir / "isf" / "ring.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 9 or not np.all(np.isfinite(data)):
        raise FitError("isf: unreadable ring.txt")
    t, nodes = data[:, 0], data[:, 1:]
    half = spice.vdd / 2
    rising = crossings(t, nodes[:, 0], half, True)
    falling = crossings(t, nodes[:, 0], half, False)
    if rising.size < 3:
        raise FitError("isf: the ring does not run")
    late = rising[(rising < kicks[0]) & (rising > kicks[0] - 4.5 * period)]
    if late.size < 3:
        raise FitError("isf: no settled edges before the first kick")
    measured = float(np.median(np.diff(late)))

    # both edge directions give one step each; their mean is the kick's
    steps = []
    for edges in (rising, falling):
        settled = without_drift(edges, kicks[0], kicks[-1] + SKIP_CYCLES * measured)
        step, slope = kick_steps(settled, kicks, measured, edges)
        steps.append(step)
    step = 0.5 * (steps[0] + steps[1])
    scatter = 0.5 * np.abs(steps[0] - steps[1])
    phases = []
    for kick in kicks:
        last = rising[rising <= kick].max()
        phases.append(((kick + KICK_WIDTH_S / 2 - last) / slope) % 1.0)
    sensitivity = -2 * math.pi * step / slope / KICK_C
    order = np.argsort(phases)

    # node voltages over the cycle before the first kick
    start = rising[rising < kicks[0] - period][-1]
    times = start + slope * np.arange(NOISE_POINTS) / NOISE_POINTS
    held = np.array([[np.interp(x, t, nodes[:, k]) for k in range(8)] for x in times])
    return dict(phases=np.array(phases)[order], sensitivity=sensitivity[order],
                scatter=scatter[order] * 2 * math.pi / slope / KICK_C, period=slope,
                bias_phases=np.arange(NOISE_POINTS) / NOISE_POINTS, held=held)


def noise_deck(cells, vdd, band, vctrl, vmid, held):
    """.noise of the current into R0 with every ring node held at each bias point of the cycle,
    and of NB, the starving bias."""
    lines = ring_circuit(cells, vdd, band, vctrl, vmid, held=True)
    lines += ["* the held node's current as a voltage, for .noise",
              "hsense NOISE 0 vh0 1", "vnin NIN 0 dc 0 ac 1", "rnin NIN 0 1k",
              f".option {NOISE_OPTIONS}", ".control"]
    for values in held:
        lines += [f"alter vh{k} dc = {value:.5f}" for k, value in enumerate(values)]
        lines += ["noise v(NOISE) vnin dec 5 1e5 1e9", "setplot noise1",
                  "let s = onoise_spectrum", "let f = frequency",
                  'echo "node s $&s"', 'echo "node f $&f"', "destroy all"]
    lines += [f"alter vc dc = {vctrl:.4f}", "noise v(xring.NB) vnin dec 5 1e5 1e9",
              "setplot noise1", "let s = onoise_spectrum", 'echo "bias s $&s"', "destroy all"]
    for shift in (-0.01, 0.01):
        lines += [f"alter vc dc = {vctrl + shift:.4f}", "op", "let nb = v(xring.NB)",
                  'echo "bias nb $&nb"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _rows(log, name):
    rows = []
    for match in re.finditer(rf'^"?{name} ([^"\n]*)"?[ \t]*$', log, re.M):
        try:
            rows.append(np.array([float(x) for x in match.group(1).split()]))
        except ValueError as error:
            raise FitError(f"noise deck: unreadable {name}") from error
    if not rows or not all(r.size and np.all(np.isfinite(r)) for r in rows):
        raise FitError(f"noise deck printed no {name}")
    return rows


def measure_node_noise(spice, band, vctrl, vmid, held):
    log = spice.run("noise", noise_deck(spice.cells, spice.vdd, band, vctrl, vmid, held))
    spectra = [s**2 for s in _rows(log, "node s")]
    frequency = _rows(log, "node f")[0]
    bias = _rows(log, "bias s")[0] ** 2
    nb = [r[0] for r in _rows(log, "bias nb")]
    if len(spectra) != len(held) or len(nb) != 2:
        raise FitError("noise deck: a bias point is missing")
    return dict(frequency=frequency, spectra=np.array(spectra), bias=bias,
                nb_per_v=(nb[1] - nb[0]) / 0.02)


def ring_inputs(isf, noise, f_ring, nodes=8):
    """The ring's terms of the random-jitter estimate, with the node noise cyclostationary.

    The white term is nodes * mean(Gamma^2 S_white) and the flicker term nodes * mean(Gamma
    sqrt(K_flicker))^2, both over the cycle, with Gamma the phase step per charge at that point
    of the cycle. S_white is read at the ring frequency, where the noise folds onto the carrier.
    """
    f = noise["frequency"]
    white = np.array([np.interp(f_ring, f, s) for s in noise["spectra"]])
    low = np.array([np.interp(FLICKER_HZ, f, s) for s in noise["spectra"]])
    flicker = np.clip(low - white, 0.0, None) * FLICKER_HZ
    gamma = np.interp(isf["bias_phases"], isf["phases"], isf["sensitivity"], period=1.0)
    referred = noise["bias"] / noise["nb_per_v"] ** 2

    # the kicks' own mean weights twice a stretch of the cycle that two kicks share
    cycle = np.interp(np.arange(72) / 72, isf["phases"], isf["sensitivity"], period=1.0)
    return dict(ring_white_rad2hz=nodes * float(np.mean(gamma**2 * white)),
                ring_flicker_rad2hz2=nodes * float(np.mean(gamma * np.sqrt(flicker))) ** 2,
                bias_frequency_hz=[float(x) for x in f], bias_v2hz=[float(x) for x in referred],
                isf_rms=float(np.sqrt(np.mean(cycle**2))), isf_dc=float(np.mean(cycle)),
                node_white_a2hz=float(np.mean(white)),
                node_flicker_corner_hz=float(np.mean(flicker) / np.mean(white)))


def main():
    from .fit import CORNERS
    parser = argparse.ArgumentParser(prog="python3 -m model.isf")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="VCTRL of 625 MHz in the band")
    parser.add_argument("--vmid", type=float, default=0.85)
    parser.add_argument("--period-ns", type=float, default=1.6, help="ring period there")
    parser.add_argument("--out", default="/tmp/model_isf")
    args = parser.parse_args()

    spice = Spice(args.corner, args.out)
    f_ring = 1 / (args.period_ns * 1e-9)
    isf = measure_isf(spice, args.band, args.vctrl, args.vmid, f_ring)
    for phase, value, scatter in zip(isf["phases"], isf["sensitivity"], isf["scatter"]):
        print(f"kick at {360 * phase:6.1f} deg: {value:.4e} rad/C (rise and fall differ by "
              f"{2 * scatter:.2e})")
    noise = measure_node_noise(spice, args.band, args.vctrl, args.vmid, isf["held"])
    for name, value in ring_inputs(isf, noise, 1 / isf["period"]).items():
        if not isinstance(value, list):
            print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    sys.exit(main())
