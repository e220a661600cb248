import contextlib
import csv
import io
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params"

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = range(8)
F_OUT = 625e6


class FitError(Exception):
    pass


@dataclass
class Fit:
    corner: str
    vdd: float
    f_ref: float = 156.25e6
    n: int = 4
    vmid: float = 0.85
    window: tuple = (0.5, 1.2)
    tuning: dict = field(default_factory=dict)
    icp_unit: float = 20e-6
    r1: float = 10.5e3
    c1: float = 20.3e-12
    c2: float = 0.91e-12
    delta_s: float = 0.0
    beta_eff: list = field(default_factory=lambda: [0.0, 0.25, 0.5, 0.75, 1.0])
    div_delay_s: float = 0.2e-9
    lockdet_tau_s: float = 100e-12
    vcmon_margin_v: float = 0.05
    hold_tau_s: float = 15e-9
    hold_c1_tau_s: float = 40e-9
    power_down_vctrl_v: float = None
    power_down_c1_v: float = None
    lag_poles_s: list = field(default_factory=list)
    lag_tail: list = field(default_factory=list)
    refmon_timeout_s: float = 20e-9
    noise: dict = None
    provisional: bool = False
    source: str = ""

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_out(self):
        return self.n * self.f_ref

    def icp(self, code):
        return self.icp_unit * (code + 1)

    def curve(self, band):
        points = sorted(self.tuning[band])
        return np.array([p[0] for p in points]), np.array([p[1] for p in points])

    def _shape(self, band):
        """Nearest band with two or more points, whose relative tuning a one-point band takes."""
        measured = [b for b, points in self.tuning.items() if len(points) > 1]
        if not measured:
            raise FitError(f"no band of the {self.corner} table has two points")
        return min(measured, key=lambda b: (abs(b - band), b))

    def frequency(self, vctrl, band):
        """Ring frequency, linear between table points and beyond its ends."""
        v, f = self.curve(band)
        if v.size == 1:
            shape = self._shape(band)
            return f[0] * self.frequency(vctrl, shape) / self.frequency(v[0], shape)
        if vctrl <= v[0]:
            slope = (f[1] - f[0]) / (v[1] - v[0])
            return max(f[0] + slope * (vctrl - v[0]), 0.0)
        if vctrl >= v[-1]:
            slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
            return f[-1] + slope * (vctrl - v[-1])
        return float(np.interp(vctrl, v, f))

    def gain(self, vctrl, band):
        v, f = self.curve(band)
        if v.size == 1:
            shape = self._shape(band)
            return f[0] * self.gain(vctrl, shape) / self.frequency(v[0], shape)
        i = int(np.clip(np.searchsorted(v, vctrl) - 1, 0, len(v) - 2))
        return (f[i + 1] - f[i]) / (v[i + 1] - v[i])

    def vctrl_for(self, freq, band):
        """Control voltage of freq in band, or None outside the table."""
        v, f = self.curve(band)
        if not f[0] <= freq <= f[-1]:
            return None
        return float(np.interp(freq, f, v))

    def lock_band(self, freq=None):
        """Band whose control voltage of freq lies nearest VMID, and that voltage."""
        freq = self.f_out if freq is None else freq
        candidates = []
        for band in sorted(self.tuning):
            v = self.vctrl_for(freq, band)
            if v is not None and self.window[0] <= v <= self.window[1]:
                candidates.append((abs(v - self.vmid), band, v))
        if not candidates:
            raise FitError(f"no band reaches {freq / 1e6:.1f} MHz inside the window at {self.corner}")
        _, band, v = min(candidates)
        return band, v

    def kvco(self, band=None):
        """Gain at the output frequency in its lock band (Hz/V)."""
        if band is None:
            band, v = self.lock_band()
        else:
            v = self.vctrl_for(self.f_out, band)
        return self.gain(v, band)

    def to_json(self):
        data = asdict(self)
        data["tuning"] = {str(b): [list(p) for p in pts] for b, pts in self.tuning.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["tuning"] = {int(b): [tuple(p) for p in pts] for b, pts in data["tuning"].items()}
        data["window"] = tuple(data["window"])
        return cls(**data)

    def lag(self, f):
        """Response of the ring's frequency to VCTRL at f, relative to its dc gain."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        response = np.ones_like(s)
        for tau in self.lag_poles_s:
            response = response / (1 + s * tau)
        if self.lag_tail:
            share, tau = self.lag_tail
            response = response * (1 - share + share / (1 + s * tau))
        return response


def committed(corner):
    """The fit of a corner that the model bench wrote into model/params/."""
    path = PARAMS / f"{corner}.json"
    try:
        return Fit.from_json(path.read_text())
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise FitError(f"{path}: no readable fit ({error})") from error


def lag_delay(fit):
    """Low-frequency delay of the starving lag, the sum of its time constants."""
    tail = fit.lag_tail[0] * fit.lag_tail[1] if fit.lag_tail else 0.0
    return sum(fit.lag_poles_s) + tail


def params_change(old, new):
    """Largest relative change (%) from old to new over every fitted figure but delta, the
    figure that sets it, and the change of delta (ps)."""
    changes = {}
    for band, points in new.tuning.items():
        for v, _ in points:
            changes[f"band {band} at {v:.4f} V"] = (old.frequency(v, band), new.frequency(v, band))
    for name in ("vmid", "icp_unit", "r1", "c1", "c2", "div_delay_s", "hold_tau_s",
                 "hold_c1_tau_s", "power_down_vctrl_v", "power_down_c1_v"):
        changes[name] = (getattr(old, name), getattr(new, name))
    for code in range(1, len(new.beta_eff)):
        changes[f"beta_eff code {code}"] = (old.beta_eff[code], new.beta_eff[code])
    changes["lag delay"] = (lag_delay(old), lag_delay(new))
    relative = {}
    for name, (before, after) in changes.items():
        if before is None or after is None or not math.isfinite(before) or after == 0:
            relative[name] = math.inf
        else:
            relative[name] = abs(before / after - 1) * 100
    worst = max(relative, key=relative.get)
    return relative[worst], worst, abs(old.delta_s - new.delta_s) * 1e12


# provisional figures of the release-1 schematic runs

# ring and pfdcp figures of the release-1 sign-off run; lpf elements of netlist/lpf.spice from an
# ngspice operating point and a 1 MHz ac run at each corner
RELEASE1 = {
    "tt": dict(vdd=1.8, f_low=476.5e6, f_high=1080e6, overlap=0.103, band=1, v625=0.665,
               kvco=303e6, delta=-87.7e-12, r1=10.51e3, c1=20.30e-12, c2=1.830e-12),
    "ss_hot": dict(vdd=1.71, f_low=485.4e6, f_high=816.4e6, overlap=0.0385, band=1, v625=0.990,
                   kvco=127e6, delta=-11.1e-12, r1=12.54e3, c1=22.85e-12, c2=2.053e-12),
    "ff_cold": dict(vdd=1.89, f_low=475.7e6, f_high=1400e6, overlap=0.1975, band=0, v625=0.880,
                    kvco=432e6, delta=-117.2e-12, r1=8.817e3, c1=17.90e-12, c2=1.619e-12),
}

VCTRL_POINTS = tuple(round(0.45 + 0.05 * i, 2) for i in range(17))


def _hermite(x, knots, values, slopes):
    i = int(np.clip(np.searchsorted(knots, x) - 1, 0, len(knots) - 2))
    h = knots[i + 1] - knots[i]
    t = (x - knots[i]) / h
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    return (h00 * values[i] + h10 * h * slopes[i] + h01 * values[i + 1]
            + h11 * h * slopes[i + 1])


def _surface(step, figures, f_out):
    """Monotone tuning surface f(v + band * step) through the release-1 figures."""
    x0, x1, x2 = 0.5, figures["v625"] + figures["band"] * step, 1.2 + 7 * step
    f0, f1, f2 = figures["f_low"], f_out, figures["f_high"]
    k = figures["kvco"]
    low, high = (f1 - f0) / (x1 - x0), (f2 - f1) / (x2 - x1)
    s0 = min(max(2 * low - k, 0.3 * low), 3 * low)
    s2 = min(max(2 * high - k, 0.3 * high), 3 * high)
    knots, values, slopes = np.array([x0, x1, x2]), (f0, f1, f2), (s0, k, s2)
    return lambda v, band: _hermite(v + band * step, knots, values, slopes)


def _smallest_overlap(surface):
    return min((surface(1.2, b) - surface(0.5, b + 1)) / surface(0.5, b + 1) for b in range(7))


def provisional(corner):
    """Stand-in fit from the release-1 schematic figures, until the block benches of the corner run.

    Only the band-0 bottom, the band-7 top, the smallest overlap and the gain and voltage of 625 MHz
    were measured. The tuning table between them is a smooth surface through those figures, with
    bands a fixed control-voltage step apart, so its band edges are estimates. Delta is the
    release-1 static phase error, which reads the transient advance rather than the neutral point.
    """
    if corner not in RELEASE1:
        raise FitError(f"no provisional fit for corner {corner}")
    figures = RELEASE1[corner]
    f_out = 625e6

    # band step that gives the measured smallest overlap
    low, high = 0.05, 0.69
    for _ in range(60):
        step = 0.5 * (low + high)
        if _smallest_overlap(_surface(step, figures, f_out)) > figures["overlap"]:
            low = step
        else:
            high = step
    surface = _surface(step, figures, f_out)
    tuning = {b: [(v, float(surface(v, b))) for v in VCTRL_POINTS] for b in BANDS}

    # no release-1 run measured beta_eff at every code, so the codes stay nominal
    return Fit(corner=corner, vdd=figures["vdd"], tuning=tuning, r1=figures["r1"],
               c1=figures["c1"], c2=figures["c2"], delta_s=figures["delta"],
               beta_eff=[0.0, 0.25, 0.5, 0.75, 1.0],
               provisional=True,
               source="provisional: release-1 schematic figures, tuning surface between them")


# block-bench readers

def read_tuning_csv(path):
    """{band: [(vctrl_V, f_Hz), ...]} from a tuning.csv of benches/ring.py."""
    tuning = {}
    with Path(path).open() as f:
        rows = [line for line in f if not line.startswith("#")]
    reader = csv.DictReader(rows)
    for row in reader:
        try:
            band, v, freq = int(row["band"]), float(row["vctrl_v"]), float(row["freq_mhz"]) * 1e6
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"{path}: unreadable row {row}") from error
        if not math.isfinite(freq) or freq <= 0:
            raise FitError(f"{path}: bad frequency at band {band}, {v} V")
        tuning.setdefault(band, []).append((v, freq))
    if sorted(tuning) != list(BANDS):
        raise FitError(f"{path}: bands {sorted(tuning)}, need 0 to 7")
    for band, points in tuning.items():
        if len(points) < 2:
            raise FitError(f"{path}: band {band} has under two points")
        tuning[band] = sorted(points)
    return tuning


def read_figures(path):
    """name = value lines of a bench log, as printed by the project's benches."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$",
                             Path(path).read_text(), re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def from_benches(corner, tuning_csv=None, pfdcp_log=None, cp_log=None, div_log=None, base=None):
    """Fit of a corner from block-bench output; what is not given stays at base and is reported."""
    fit = base if base is not None else provisional(corner)
    used, missing = [], []
    if tuning_csv:
        fit.tuning = read_tuning_csv(tuning_csv)
        used.append("ring tuning")
    else:
        missing.append("ring tuning")
    if pfdcp_log:
        figures = read_figures(pfdcp_log)
        if "delta_ps" in figures:
            fit.delta_s = figures["delta_ps"] * 1e-12
        elif "static_phase_error_ps" in figures:
            fit.delta_s = figures["static_phase_error_ps"] * 1e-12
        else:
            raise FitError(f"{pfdcp_log}: no delta_ps or static_phase_error_ps")
        codes = [figures.get(f"beta_eff_{code}") for code in range(5)]
        if all(c is not None for c in codes[1:]):
            fit.beta_eff = [0.0] + codes[1:]
        else:
            missing.append("beta_eff")
        used.append("pfdcp")
    else:
        missing += ["delta", "beta_eff"]
    if cp_log:
        figures = read_figures(cp_log)
        if "icp_up_ua_00" not in figures or "icp_dn_ua_00" not in figures or "vmid_v" not in figures:
            raise FitError(f"{cp_log}: needs icp_up_ua_00, icp_dn_ua_00 and vmid_v")
        fit.icp_unit = 0.5e-6 * (figures["icp_up_ua_00"] + figures["icp_dn_ua_00"])
        fit.vmid = figures["vmid_v"]
        used.append("cp")
    else:
        missing.append("pump and filter")
    if div_log:
        figures = read_figures(div_log)
        if "fb_delay_ps" not in figures:
            raise FitError(f"{div_log}: no fb_delay_ps")
        fit.div_delay_s = figures["fb_delay_ps"] * 1e-12
        used.append("div")
    else:
        missing.append("divider delay")
    fit.provisional = bool(missing)
    fit.source = (f"block benches ({', '.join(used) or 'none'})"
                  + (f"; provisional for {', '.join(missing)}" if missing else ""))
    return fit


# block decks of one corner

BLOCK_CELLS = ("ring", "phbuf", "phbuf_fb", "bias", "div", "cp", "lpf", "pfd")
OFFSET_CELLS = ("refbuf", "pfd", "cp", "lpf", "bias", "ring", "phbuf", "phbuf_fb", "div", "lockdet", "vcmon",
                "refmon", "phload")
USAGE = "rusage totiter tranpoints"
STEPS_PER_CYCLE = 50
VMID_EDGES = 6
LOCK_EDGES = 8
STOP_CYCLES = -0.05
# KLU gives the sparse solver's periods to the printed digit in a third less time; ngspice's
# .noise runs on the sparse solver only. Every operating point here ends in gmin stepping, and
# noopiter goes there without the plain Newton search that fails first.
NOISE_OPTIONS = "rshunt=1e10 noopiter"
RING_OPTIONS = NOISE_OPTIONS + " klu"
KVCO_SPAN_V = 0.05
# the pump's currents change by under 0.1 % over the window, so 100 mV steps read them as well
# as 50 mV, and each step costs a gmin search
PUMP_LOW_V, PUMP_HIGH_V, PUMP_STEP_V = 0.5, 1.2, 0.1
LAG_SKIP_S = 2e-9
LAG_STEP_V = 0.02
LAG_TIMES_S = (12e-9, 28e-9, 44e-9)
LAG_EDGE_S = 50e-12
LAG_RMS_LIMIT_S = 1e-12
HOLD_PD_FALL_S = 5e-9
HOLD_STEP_S = 0.5e-9
HOLD_STOP_S = 600e-9
HOLD_WITHIN_V = 0.01
LAG_POLE_GRID_S = tuple(np.geomspace(0.3e-9, 12e-9, 21))
LAG_TAIL_GRID_S = tuple(np.geomspace(1e-9, 40e-9, 15))


def subckt_ports(cells, name):
    match = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", cells, re.M | re.I)
    if not match:
        raise FitError(f"no {name} subcircuit in the cells")
    return match.group(1).replace("\n+", " ").split()


def instance(cells, name, label, nets):
    """Instance line of subcircuit name with its ports connected by name."""
    ports = subckt_ports(cells, name)
    unknown = [p for p in ports if p.upper() not in nets]
    if unknown:
        raise FitError(f"{name} ports {unknown} have no bench connection")
    return f"{label} " + " ".join(nets[p.upper()] for p in ports) + f" {name}"


def iterations(log):
    """ngspice's Newton iterations of the whole run, from its last usage report, or None."""
    found = re.findall(r"^Total iterations = (\d+)", log, re.M)
    return int(found[-1]) if found else None


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Spice:
    """Models, cells and work folder of the block decks, from signoff or from the kit."""

    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.runs = []
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            sys.path.insert(0, str(ROOT / "sizing"))
            import kit
            if corner not in kit.CORNERS:
                raise FitError(f"no kit corner {corner}")
            self.header = kit.header(corner)
            self.vdd = kit.CORNERS[corner]["vdd"]
        given = os.environ.get("SIGNOFF_NETLIST")
        text = Path(given).read_text() if given and Path(given).exists() else ""
        if all(re.search(rf"^\.subckt\s+{c}\s", text, re.M | re.I) for c in BLOCK_CELLS):
            self.cells, self.cells_from = text, "the configuration's netlist"
        else:
            self.cells = "".join((ROOT / "netlist" / f"{c}.spice").read_text() for c in BLOCK_CELLS)
            self.cells_from = "netlist/"

    def deck(self, name, body):
        """Folder of one deck, with the deck, its cells and ngspice's start-up file written."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (folder / "cells.spice").write_text(self.cells)
        (folder / f"{name}.sp").write_text(f"{name} deck of the model fit\n{self.header}\n"
                                           f".include cells.spice\n{body}")
        return folder

    def run(self, name, body):
        """Log of one deck in its own folder; any ngspice error raises."""
        head, end, tail = body.rpartition(".endc")
        if end:
            body = f"{head}{USAGE}\n{end}{tail}"
        folder = self.deck(name, body)
        before = _children_cpu()
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True)
        log = proc.stdout + proc.stderr
        (folder / f"{name}.log").write_text(log)
        self.runs.append((name, _children_cpu() - before, iterations(log)))
        if proc.returncode or re.search(r"^\s*Error", log, re.M | re.I):
            raise FitError(f"ngspice failed in {folder / name}.sp (exit {proc.returncode})")
        return log


class Session:
    """One circuit loaded once into ngspice in pipe mode, for runs set from the runs before them.

    Every command's output ends at an echoed marker. A line starting with Error raises, except a
    measure that found no crossing, whose vector then keeps the value set before it.
    """

    MARK = "@@end-of-command@@"

    def __init__(self, spice, name, body):
        self.spice, self.name = spice, name
        self.folder = spice.deck(name, body)
        self.log = (self.folder / f"{name}.log").open("w")
        self.before = _children_cpu()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("")

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise FitError(f"ngspice stopped in {self.folder / self.name}.sp") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            if not line.rstrip().endswith(self.MARK):
                lines.append(line)
        else:
            raise FitError(f"ngspice stopped in {self.folder / self.name}.sp")
        output = "".join(lines)
        errors = [line for line in lines if re.match(r"\s*error", line, re.I)
                  and not re.match(r"\s*error: measure\s", line, re.I)]
        if errors or re.search(r"no such command|unknown command", output, re.I):
            raise FitError(f"ngspice failed in {self.folder / self.name}.sp: "
                           f"{(errors or [output])[0].strip()}")
        return output

    def close(self):
        count = None
        if self.process.poll() is None:
            try:
                count = iterations(self.command(USAGE))
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, FitError):
                pass
        self.process.wait()
        self.log.close()
        self.spice.runs.append((self.name, _children_cpu() - self.before, count))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def ring_bench(spice):
    """Ring with eight loaded phase buffers, the divider on its phases and IBRG from the bias."""
    cells, vdd = spice.cells, spice.vdd
    nets = {"VCTRL": "VCTRL", "VMID": "VMID", "SEL": "0", "REFP": "0", "REFN": "VDD",
            "REFT": "REFT", "IBRG": "IBRG", "PD": "0", "VDD": "VDD", "VSS": "0"}
    nets.update({f"BAND{k}": f"BAND{k}" for k in range(3)})
    nets.update({f"INJ{k}": "0" for k in range(4)})
    nets.update({f"R{k}": f"R{k}" for k in range(8)})
    lines = ["vdd VDD 0 {vdd}", "vc VCTRL 0 0.85", "vm VMID 0 0.85",
             "vb2 BAND2 0 0", "vb1 BAND1 0 0", "vb0 BAND0 0 0",
             instance(cells, "ring", "xring", nets)]
    for k in range(8):
        # R7's buffer clocks the divider's feedback gate, as in trellis_core
        buffer = f"xph{k} R{k} PH{k} CKW VDD 0 phbuf_fb" if k == 7 else f"xph{k} R{k} PH{k} VDD 0 phbuf"
        lines += [buffer, f"cpad{k} PH{k} 0 20f", f"cw_r{k} R{k} 0 3f"]
    lines += ["cw_ph5 PH5 0 4f", "cw_ph7 PH7 0 4f", "cw_ph3 PH3 0 4f", "cw_ph0 PH0 0 4f",
              "cw_ckw CKW 0 4f",
              instance(cells, "bias", "xbias", {"PD": "0", "IBCP": "IBCP", "IBRG": "IBRG",
                                                "IBMON": "IBMON", "VDD": "VDD", "VSS": "0"}),
              "xmondiode IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "xcpdiode IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "cw_ibrg IBRG 0 5f",
              instance(cells, "div", "xdiv", {"CK": "PH5", "CKW": "CKW", "CKS": "PH3", "CKE": "PH0",
                                              "REFOK": "VDD", "RSTB": "VDD", "PD": "0", "FB": "FB",
                                              "SEL": "SEL_DIV", "DIV8": "DIV8", "VDD": "VDD",
                                              "VSS": "0"}),
              "cw_fb FB 0 4f", "cw_sel SEL_DIV 0 8f"]
    pattern = (1, 1, 0, 0, 0, 0, 1, 1)
    lines.append(".ic " + " ".join(f"v(R{k})={vdd * bit}" for k, bit in enumerate(pattern)))
    lines += ["* 10 Gohm from every node: the operating point then needs a sixth of the iterations",
              f".option {RING_OPTIONS}"]
    return "\n".join(lines) + "\n"


def point_commands(band, vctrl, vdd, step, stop, edges):
    """One run from the operating point with the ring's nodes held, then the times of R0's first
    rising edges for settled_period, and CKW and FB near the last of them for the divider delay."""
    half = vdd / 2
    out = [f"alter vb{k} dc = {((band >> k) & 1) * vdd}" for k in range(3)]
    out += [f"alter vc dc = {vctrl:.4f}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    for k in range(1, edges + 1):
        out += [f"let e{k} = -1", f"meas tran e{k} when v(R0)={half} rise={k}"]
    out += ["let tfb = -1", "let tck = -1",
            f"meas tran tfb when v(FB)={half} rise=1 from=$&e{edges - 4}",
            f"let tlo = tfb - (e{edges} - e{edges - 2}) / 4",
            f"meas tran tck when v(CKW)={half} rise=1 from=$&tlo to=$&tfb",
            f'echo "point {band} {vctrl:.4f} $&tck $&tfb '
            + " ".join(f"$&e{k}" for k in range(1, edges + 1)) + '"',
            "destroy all"]
    return "\n".join(out)


def settled_period(edges):
    """Period that the run's periods approach, P_n = P + A r^n fitted by least squares."""
    periods = np.diff(np.asarray(edges, dtype=float))
    n = np.arange(periods.size)
    best = None
    for r in np.linspace(0.3, 0.97, 336):
        basis = np.vstack([np.ones_like(periods), r**n]).T
        coefficients = np.linalg.lstsq(basis, periods, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - periods) ** 2))
        if best is None or error < best[0]:
            best = (error, coefficients[0])
    return float(best[1])


def parse_points(log, points):
    """{(band, vctrl): (f_Hz, fb_delay_s or None)}; a point without a frequency raises."""
    found = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) ((?:\S+ ?)+)$", log, re.M):
        band, vctrl = int(match.group(1)), float(match.group(2))
        try:
            tck, tfb = float(match.group(3)), float(match.group(4))
            edges = [float(x) for x in match.group(5).split()]
        except ValueError:
            continue
        if len(edges) < 5 or min(edges) <= 0 or np.any(np.diff(edges) <= 0):
            continue
        delay = tfb - tck if 0 < tck < tfb else None
        found[(band, vctrl)] = (1 / settled_period(edges), delay)
    missing = [p for p in points if p not in found]
    if missing:
        raise FitError(f"ring deck: no frequency at {len(missing)} points, first {missing[0]}")
    return found


class RingSweep:
    """Tuning points of the ring deck in one session, each run as short as its edges need.

    A run's time step is a fiftieth of a period known to be no longer than the point's, and its
    stop follows the last wanted edge. A point whose run ended before that edge, or whose period
    came out under fifty steps, is run again from what it gave.
    """

    def __init__(self, session, vdd, vmid):
        self.session, self.vdd, self.vmid = session, vdd, vmid
        self.runs = 0
        session.command("save v(r0) v(ckw) v(fb)")

    def point(self, band, vctrl, edges, period_low, period_high):
        """(frequency, FB delay or None, period) of band at vctrl."""
        step = period_low / STEPS_PER_CYCLE
        stop = (edges + STOP_CYCLES) * period_high
        vctrl = round(vctrl, 4)
        for _ in range(3):
            self.runs += 1
            output = self.session.command(point_commands(band, vctrl, self.vdd, step, stop, edges))
            try:
                frequency, delay = parse_points(output, [(band, vctrl)])[(band, vctrl)]
            except FitError:
                stop *= 1.5
                continue
            if 1 / frequency >= STEPS_PER_CYCLE * step * 0.99:
                return frequency, delay, 1 / frequency
            step = 1 / frequency / STEPS_PER_CYCLE
            stop = (edges + STOP_CYCLES) / frequency
        raise FitError(f"ring deck: no settled frequency at band {band}, {vctrl} V")


def _cascade_ramp(t, taus):
    """Integral of the step response of low-passes in cascade, each of its time constant."""
    t = np.clip(t, 0.0, None)
    total = t.copy()
    for i, tau in enumerate(taus):
        weight = tau ** (len(taus) - 1) / np.prod([tau - other for j, other in enumerate(taus)
                                                   if j != i])
        total -= weight * tau * -np.expm1(-t / tau)
    return total


def _lag_error(edges, count, steps, taus, tail, step=None):
    """(squared error, line frequency, step, tail share) of the edges with these time constants,
    or None where the tail's share falls outside 0 to 1. A given step size (Hz) is held."""
    def response(times):
        return sum(sign * _cascade_ramp(edges - when, times) for when, sign in steps)

    fast = response(taus)
    every = taus if tail is None else taus + (tail,)
    columns = [np.ones_like(edges), edges]
    if step is None:
        columns.append(fast)
        if tail is not None:
            columns.append(response(every))
        target = count
    else:
        if tail is not None:
            columns.append(step * (response(every) - fast))
        target = count - step * fast
    columns += [tau * -np.expm1(-edges / tau) for tau in every]
    basis = np.vstack(columns).T
    sizes, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if step is None:
        step = sizes[2] + (sizes[3] if tail is not None else 0.0)
        share = sizes[3] / step if tail is not None and step else 0.0
    else:
        share = sizes[2] if tail is not None else 0.0
    if step == 0 or not 0 <= share <= 1:
        return None
    return float(np.sum((basis @ sizes - target) ** 2)), float(sizes[1]), float(step), share


def fit_lag(edges, steps, step=None, skip=LAG_SKIP_S, poles=LAG_POLE_GRID_S,
            tails=LAG_TAIL_GRID_S):
    """Poles and tail of the ring's frequency after VCTRL steps, from R0's rising edges.

    steps holds (time, sign) of each step of one size. The frequency follows a step through two
    poles in cascade, and a share of it through a third, slower one. The ring also creeps from
    its start with the same time constants. The edges' count is then a line in time plus those
    terms, linear in their sizes, so only the time constants are searched, on a coarse grid and
    then about its best point.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FitError("lag: the edges are not increasing times")
    edges = edges[edges > skip]
    first_step = min(when for when, _ in steps)
    if np.count_nonzero(edges < first_step) < 4 or np.count_nonzero(edges > first_step) < 8:
        raise FitError(f"lag: {edges.size} edges, too few either side of the first step")
    count = np.arange(edges.size, dtype=float)

    def search(pairs, tail_grid):
        best = None
        for first, second in pairs:
            for tail in (None,) + tuple(t for t in tail_grid if t > second):
                found = _lag_error(edges, count, steps, (first, second), tail, step)
                if found is not None and (best is None or found[0] < best[0][0]):
                    best = (found, first, second, tail)
        return best

    coarse = search([(a, b) for i, a in enumerate(poles) for b in poles[i + 1:]], tails)
    if coarse is None:
        raise FitError("lag: no fit of the step")
    _, first, second, tail = coarse
    ratio = (poles[1] / poles[0]) ** np.linspace(-1, 1, 5)
    fine_tails = tails if tail is None else tuple(tail * (tails[1] / tails[0]) ** np.linspace(-1, 1, 5))
    pairs = [(a, b) for a in first * ratio for b in second * ratio if b > a]
    (error, frequency, step, share), first, second, tail = search(pairs, fine_tails)
    return dict(poles=[float(first), float(second)],
                tail=[] if tail is None else [float(share), float(tail)],
                frequency=frequency, step=step,
                rms_s=float(math.sqrt(error / edges.size) / frequency))


def lag_deck(spice, band, vctrl):
    """The tuning deck at band with VCTRL stepped up by LAG_STEP_V about vctrl and back down."""
    low, high = vctrl - LAG_STEP_V / 2, vctrl + LAG_STEP_V / 2
    up, down, stop = LAG_TIMES_S
    wave = (f"vc VCTRL 0 dc {low:.5f} pwl(0 {low:.5f} {up:.4e} {low:.5f} {up + LAG_EDGE_S:.4e} "
            f"{high:.5f} {down:.4e} {high:.5f} {down + LAG_EDGE_S:.4e} {low:.5f})")
    body = ring_bench(spice).replace("vc VCTRL 0 0.85", wave)
    for k in range(3):
        body = body.replace(f"vb{k} BAND{k} 0 0", f"vb{k} BAND{k} 0 {((band >> k) & 1) * spice.vdd:g}")
    step = 1 / (1.05 * F_OUT) / STEPS_PER_CYCLE
    body += "\n".join([".control", "save v(R0)", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                       "set wr_singlescale", "set wr_vecnames", "wrdata lag.txt v(R0)",
                       ".endc", ".end"]) + "\n"
    return body


def measure_lag(spice, band, vctrl, gain, name="lag"):
    """Poles and tail from VCTRL to the ring's frequency at band and vctrl, the step's size held
    at gain (Hz/V) times LAG_STEP_V."""
    from .isf import crossings
    spice.run(name, lag_deck(spice, band, vctrl))
    try:
        data = np.loadtxt(spice.workdir / name / "lag.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise FitError(f"lag deck: unreadable lag.txt in {spice.workdir / name}") from error
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise FitError("lag deck: unreadable lag.txt")
    edges = crossings(data[:, 0], data[:, 1], spice.vdd / 2, True)
    up, down, _ = LAG_TIMES_S
    found = fit_lag(edges, [(up, 1), (down, -1)], step=gain * LAG_STEP_V)
    if found["rms_s"] > LAG_RMS_LIMIT_S:
        raise FitError(f"lag: the edges lie {found['rms_s'] * 1e12:.2f} ps rms from the fit")
    return found


def measure_tuning(spice, vmid):
    """Tuning table for the band search and the lock band, and the FB delay near 625 MHz.

    Every band is run at VMID, fastest first, each run's period bounded from the bands before
    it. Of the two bands on either side of 625 MHz at VMID, the one whose first guess of VCTRL
    lies nearer VMID gets two points KVCO_SPAN_V either side of 625 MHz. The other is run once
    at the same distance from VMID on its own side, and only if it reaches 625 MHz there does it
    take the two points instead.
    """
    circuit = ring_bench(spice).replace("vm VMID 0 0.85", f"vm VMID 0 {vmid:.4f}")
    guess = provisional(spice.corner)
    f_out = guess.f_out
    tuning = {}
    with Session(spice, "tuning", circuit + ".end\n") as session:
        sweep = RingSweep(session, spice.vdd, round(vmid, 4))

        # every band at VMID, each run's period bounded by the step between the two before it
        first = 1 / guess.frequency(vmid, BANDS[-1])
        low, high = 0.88 * first, 1.02 * first
        periods = []
        for band in reversed(BANDS):
            frequency, _, period = sweep.point(band, vmid, VMID_EDGES, low, high)
            tuning[band] = [(round(vmid, 4), frequency)]
            periods.append(period)
            excess = periods[-1] / periods[-2] - 1 if len(periods) > 1 else None
            low = period * (1 + 0.95 * excess if excess else 1)
            high = period * (1 + 1.5 * excess + 0.02 if excess else 1.12)

        # the bands either side of 625 MHz, the nearer at VMID first
        at_vmid = {band: points[0][1] for band, points in tuning.items()}
        slow = [b for b in BANDS if at_vmid[b] < f_out]
        fast = [b for b in BANDS if at_vmid[b] >= f_out]
        sides = ([max(slow)] if slow else []) + ([min(fast)] if fast else [])
        gain = RELEASE1[spice.corner]["kvco"]
        sides.sort(key=lambda b: abs(f_out - at_vmid[b]))
        band = sides[0]
        delays = lock_points(sweep, tuning, band, vmid + (f_out - at_vmid[band]) / gain, gain,
                             f_out)
        if len(sides) > 1:
            other = sides[1]
            trial = Fit(corner=spice.corner, vdd=spice.vdd, vmid=vmid, tuning=tuning)
            if other_reaches(sweep, tuning, trial, band, other, gain):
                trial = Fit(corner=spice.corner, vdd=spice.vdd, vmid=vmid, tuning=tuning)
                delays = lock_points(sweep, tuning, other, trial.vctrl_for(f_out, other), gain,
                                     f_out)
        print(f"tuning: {sweep.runs} runs for {sum(len(p) for p in tuning.values())} points",
              file=sys.stderr)
    return tuning, delays


def other_reaches(sweep, tuning, trial, band, other, gain):
    """Whether other reaches 625 MHz at least as near VMID as band does, from one run of other
    at band's distance from VMID on other's own side, which is added to tuning."""
    vmid, f_out, (low, high) = trial.vmid, trial.f_out, trial.window
    f_vmid = next(f for v, f in tuning[other] if abs(v - sweep.vmid) < 1e-4)
    reach = trial.vctrl_for(f_out, band)
    if reach is not None and low <= reach <= high:
        distance = abs(reach - vmid)
    else:
        distance = max(vmid - low, high - vmid)
    mirror = min(max(vmid + distance if f_vmid < f_out else vmid - distance, low), high)
    extreme = f_vmid + 1.5 * gain * (mirror - vmid)
    if mirror < vmid:
        bounds = (1 / f_vmid, 1 / max(extreme, 0.5 * f_vmid))
    else:
        bounds = (1 / extreme, 1 / f_vmid)
    frequency, _, _ = sweep.point(other, mirror, VMID_EDGES, *bounds)
    tuning[other] = sorted(tuning[other] + [(round(mirror, 4), frequency)])
    return frequency >= f_out if f_vmid < f_out else frequency <= f_out


def lock_points(sweep, tuning, band, centre, gain, f_out):
    """Two points of band KVCO_SPAN_V either side of 625 MHz, added to tuning; FB delay there.

    The pair is centred on a first guess. Where 625 MHz falls outside it, the pair is run once
    more about its own secant, which then replaces it.
    """
    v_vmid, f_vmid = next(p for p in tuning[band] if abs(p[0] - sweep.vmid) < 1e-4)
    for _ in range(2):
        points, delays = [], []
        estimate = f_vmid + gain * (centre + KVCO_SPAN_V - v_vmid)
        period_low, period_high = 0.96 / estimate, 1.06 / estimate
        for v in (centre + KVCO_SPAN_V, centre - KVCO_SPAN_V):
            frequency, delay, period = sweep.point(band, v, LOCK_EDGES, period_low, period_high)
            points.append((round(v, 4), frequency))
            if delay is not None:
                delays.append(delay)

            # the second run is bounded by the secant from VMID, the gain nearest the pair
            if abs(v - v_vmid) > 0.01:
                gain = (f_vmid - frequency) / (v_vmid - v)
            step = 2 * KVCO_SPAN_V * gain / frequency
            period_low, period_high = period * (1 + 0.8 * step), period * (1 + 1.5 * step + 0.02)
        (v_high, f_high), (v_low, f_low) = points
        if f_low <= f_out <= f_high:
            break
        gain = (f_high - f_low) / (v_high - v_low)
        centre = v_low + (f_out - f_low) / gain
    tuning[band] = sorted(tuning[band] + points)
    if not delays:
        raise FitError("ring deck: no FB edge after CKW near 625 MHz")
    return float(np.mean(delays))


def bias_lines(cells, pd):
    """The bias block with the ring's and the monitors' diode loads on its other outputs."""
    return [instance(cells, "bias", "xbias", {"PD": pd, "IBCP": "IBCP", "IBRG": "IBRG",
                                              "IBMON": "IBMON", "VDD": "VDD", "VSS": "0"}),
            "xring_load IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 "
            "pd=16.58 ps=16.58",
            "xmon_load IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 "
            "pd=8.58 ps=8.58"]


def cp_deck(spice, vctrl_lock):
    """Pump with its bias, VCTRL held: currents over the window, VMID, and the detector's reset."""
    cells = spice.cells
    lines = bias_lines(cells, "0") + [
        instance(cells, "cp", "xcp", {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB",
                                      "IBCP": "IBCP", "ICP1": "0", "ICP0": "ICP0",
                                      "HOLD": "0", "PD": "0", "VCTRL": "VCTRL", "ZERO": "ZERO",
                                      "VMID": "VMID", "VDD": "VDD", "VSS": "0"}),
        "cw_vmid VMID 0 30f", "czero ZERO 0 20p",
        "vdd VDD 0 {vdd}", "vicp0 ICP0 0 {vdd}",
        "vup UPD 0 0", "vupb UPBD 0 {vdd}", "vdn DND 0 0", "vdnb DNBD 0 {vdd}",
        "rup UPD UP 500", "rupb UPBD UPB 500", "rdn DND DN 500", "rdnb DNBD DNB 500",
        f"vforce VCTRL 0 {vctrl_lock:.4f}",
        "* the held node's current as a voltage, for .noise",
        "hsense NOISE 0 vforce 1",
        "vnin NIN 0 dc 0 ac 1", "rnin NIN 0 1k", ".option noopiter"]

    # detector with coincident edges, both pump switches on until its reset
    # Its own supply stays at 0 V until the transient, because its latches otherwise cost every
    # point of the sweeps a longer Newton search.
    lines += [instance(cells, "pfd", "xpfd", {"REF": "PREF", "FB": "PFB", "REFOK": "VDDPFD",
                                              "UP": "PUP", "UPB": "PUPB", "DN": "PDN",
                                              "DNB": "PDNB", "VDD": "VDDPFD", "VSS": "0"}),
              "vddpfd VDDPFD 0 0",
              "vpref PREFD 0 pulse(0 {vdd} 1n 50p 50p 3.2n 6.4n)",
              "vpfb PFBD 0 pulse(0 {vdd} 1n 50p 50p 3.2n 6.4n)",
              "rpref PREFD PREF 200", "rpfb PFBD PFB 200",
              "cpup PUP 0 10f", "cpupb PUPB 0 10f", "cpdn PDN 0 10f", "cpdnb PDNB 0 10f"]
    half = spice.vdd / 2
    control = [
        ".control",
        "op",
        "let vmid_v = v(vmid)",
        'echo "cp vmid_v $&vmid_v"',
        f"alter vup dc = {spice.vdd}",
        "alter vupb dc = 0",
        f"dc vforce {PUMP_LOW_V} {PUMP_HIGH_V} {PUMP_STEP_V}",
        "let up = i(vforce)",
        'echo "cp up $&up"',
        "destroy all",
        "alter vup dc = 0", f"alter vupb dc = {spice.vdd}",
        f"alter vdn dc = {spice.vdd}", "alter vdnb dc = 0",
        f"dc vforce {PUMP_LOW_V} {PUMP_HIGH_V} {PUMP_STEP_V}",
        "let dn = -i(vforce)",
        'echo "cp dn $&dn"',
        "destroy all",
        f"alter vforce dc = {vctrl_lock:.4f}",
        f"alter vup dc = {spice.vdd}", "alter vupb dc = 0",
        "noise v(NOISE) vnin dec 5 1e5 1e9",
        "setplot noise1",
        "let s = onoise_spectrum",
        "let f = frequency",
        'echo "cp noise_f $&f"',
        'echo "cp noise_on $&s"',
        "destroy all",
        "alter vup dc = 0", f"alter vupb dc = {spice.vdd}",
        "alter vdn dc = 0", f"alter vdnb dc = {spice.vdd}",
        f"alter vddpfd dc = {spice.vdd}",
        "tran 5p 4n",
        "let tr = -1", "let tf = -1",
        f"meas tran tr when v(PUP)={half} rise=1 td=0.5n",
        f"meas tran tf when v(PUP)={half} fall=1 td=0.5n",
        "let both_on_s = tf - tr",
        'echo "cp both_on_s $&both_on_s"',
        ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def _vector(log, name):
    match = re.search(rf'^"?cp {name} ([^"\n]*)"?[ \t]*$', log, re.M)
    if not match:
        raise FitError(f"cp deck printed no {name}")
    try:
        values = np.array([float(x) for x in match.group(1).split()])
    except ValueError as error:
        raise FitError(f"cp deck: unreadable {name}") from error
    if not values.size or not np.all(np.isfinite(values)):
        raise FitError(f"cp deck: no finite {name}")
    return values


def measure_vmid(spice):
    """VMID of the pump with its bias, from an operating point."""
    body = cp_deck(spice, 0.85)
    body = body[:body.index(".control")] + ".control\nop\nlet vmid_v = v(vmid)\n" \
        'echo "cp vmid_v $&vmid_v"\n.endc\n.end\n'
    return float(_vector(spice.run("vmid", body), "vmid_v")[0])


def measure_pump(spice, vctrl_lock):
    log = spice.run("pump", cp_deck(spice, vctrl_lock))
    window = np.round(np.arange(PUMP_LOW_V, PUMP_HIGH_V + 1e-4, PUMP_STEP_V), 3)
    up, down = _vector(log, "up"), _vector(log, "dn")
    if up.size != window.size or down.size != window.size:
        raise FitError("cp deck: the window sweep has the wrong length")
    spectrum = _vector(log, "noise_on")
    pump = dict(vmid=float(_vector(log, "vmid_v")[0]), window=window, up=up, down=down,
                noise_f=_vector(log, "noise_f"), noise_on=spectrum**2,
                both_on_s=float(_vector(log, "both_on_s")[0]))
    if not 0 < pump["both_on_s"] < 1e-9:
        raise FitError(f"cp deck: detector reset pulse of {pump['both_on_s'] * 1e12:.0f} ps")
    pump["up_lock"] = float(np.interp(vctrl_lock, window, up))
    pump["down_lock"] = float(np.interp(vctrl_lock, window, down))
    return pump


def hold_deck(spice):
    """Pump, bias and filter powered down, then PD low with HOLD high, as the start-up runs."""
    cells, vdd = spice.cells, spice.vdd
    lines = bias_lines(cells, "PD") + [
        instance(cells, "cp", "xcp", {"UP": "0", "UPB": "VDD", "DN": "0", "DNB": "VDD",
                                      "IBCP": "IBCP", "ICP1": "0", "ICP0": "VDD",
                                      "HOLD": "VDD", "PD": "PD", "VCTRL": "VCTRL", "ZERO": "ZERO",
                                      "VMID": "VMID", "VDD": "VDD", "VSS": "0"}),
        instance(cells, "lpf", "xlpf", {"VCTRL": "VCTRL", "ZERO": "ZERO", "VSS": "0"}),
        "cw_vmid VMID 0 30f", "cw_vctrl VCTRL 0 10f", "cw_zero ZERO 0 5f",
        f"vdd VDD 0 {vdd}",
        f"vpd PDD 0 dc {vdd} pwl(0 {vdd} {HOLD_PD_FALL_S:.4e} {vdd} "
        f"{HOLD_PD_FALL_S + 100e-12:.4e} 0)",
        "rpd PDD PD 1k",
        f".option {NOISE_OPTIONS}",
        ".control",
        "op",
        "let vctrl_v = v(vctrl)", "let c1_v = v(zero)",
        'echo "hold power_down $&vctrl_v $&c1_v"',
        "set wr_singlescale", "set wr_vecnames",
        f"tran {HOLD_STEP_S:.4e} {HOLD_STOP_S:.4e} 0 {HOLD_STEP_S:.4e}",
        "wrdata hold.txt v(vctrl) v(zero) v(vmid)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(t, v, target, within):
    """Time after which v stays within `within` of target, or None if it never does."""
    outside = np.flatnonzero(np.abs(v - target) > within)
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == v.size - 1:
        return None
    return float(t[outside[-1] + 1])


def hold_figures(t, vctrl, c1, vmid, start):
    """Settling times after PD falls and HOLD's time constants of VCTRL and C1, from their
    powered-down voltages `start` to within HOLD_WITHIN_V of VMID's last value.

    Each time constant takes its node there as late after PD falls as the transistors do, so the
    model's start-up reaches the band search as settled as the circuit does.
    """
    final = float(vmid[-1])
    result = dict(power_down=[float(x) for x in start], vmid=final)
    for name, v, first in (("vctrl", vctrl, start[0]), ("c1", c1, start[1])):
        settled = settle_time(t, v, final, HOLD_WITHIN_V)
        if settled is None:
            raise FitError(f"hold deck: {name} not within {HOLD_WITHIN_V * 1e3:.0f} mV of VMID "
                           f"by {t[-1] * 1e9:.0f} ns")
        settled = max(settled - HOLD_PD_FALL_S, HOLD_STEP_S)
        span = abs(first - final)
        result[f"{name}_settle_s"] = settled
        result[f"{name}_tau_s"] = (settled / math.log(span / HOLD_WITHIN_V)
                                  if span > HOLD_WITHIN_V * math.e else settled)
    return result


def measure_hold(spice):
    """Where the powered-down pump leaves VCTRL and C1, and HOLD's time constants from there."""
    folder = spice.workdir / "hold"
    log = spice.run("hold", hold_deck(spice))
    found = re.search(r"^hold power_down (\S+) (\S+)\s*$", log, re.M)
    try:
        data = np.loadtxt(folder / "hold.txt", skiprows=1)
        start = [float(x) for x in found.groups()]
    except (OSError, ValueError, AttributeError) as error:
        raise FitError(f"hold deck: unreadable result in {folder}") from error
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)) or not all(
            math.isfinite(x) for x in start):
        raise FitError("hold deck: unreadable hold.txt")
    return hold_figures(data[:, 0], data[:, 1], data[:, 2], data[:, 3], start)


def lpf_deck(spice):
    lines = [instance(spice.cells, "lpf", "xlpf", {"VCTRL": "VCTRL", "ZERO": "ZERO", "VSS": "0"}),
             "vdrive VCTRL 0 dc 0.85 ac 1",
             ".control"]
    for f in ("1e3", "1e8"):
        lines += [f"ac lin 1 {f} {f}", "let y = -i(vdrive)", "let g = real(y)", "let b = imag(y)",
                  'echo "lpf y $&g $&b"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_filter(spice):
    """R1, C1 and C2 from the filter's admittance at 1 kHz and 100 MHz."""
    log = spice.run("filter", lpf_deck(spice))
    found = re.findall(r"^lpf y (\S+) (\S+)\s*$", log, re.M)
    try:
        y_low, y_high = (complex(float(g), float(b)) for g, b in found)
    except ValueError as error:
        raise FitError("filter deck: no two admittances") from error
    return solve_filter(y_low, 2 * math.pi * 1e3, y_high, 2 * math.pi * 1e8)


def solve_filter(y_low, w_low, y_high, w_high, rounds=20):
    """R1, C1, C2 of Y = jwC2 + 1 / (R1 + 1 / (jwC1)) from admittances at a low and a high w."""
    c2 = y_high.imag / w_high
    c1 = y_low.imag / w_low - c2
    r1 = 1 / y_high.real
    for _ in range(rounds):
        branch = 1 / (y_high - 1j * w_high * c2)
        r1 = branch.real
        low = 1 / (y_low - 1j * w_low * c2)
        c1 = -1 / (w_low * low.imag)
        rest = y_high - 1 / (r1 + 1 / (1j * w_high * c1))
        c2 = rest.imag / w_high
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"filter fit gave R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r1, c1, c2


def offset_netlist(spice, folder):
    """The configuration's netlist with every cell that the offset deck's core needs, those it
    lacks taken from netlist/, and the names of the cells taken."""
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given and Path(given).exists() else ""
    taken = [cell for cell in OFFSET_CELLS
             if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
    text += "".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in taken)
    path = folder / "offset_cells.spice"
    path.write_text(text)
    return path, taken


def measure_offset(spice):
    """Delta, beta_eff of every code and the pump's charge slope at the null, from the offset
    bench's own measurement run in this bench's folder.

    The offset bench prints its figures, which are kept here and printed again under this bench's
    own names, so that none of them reads as a figure of the model bench.
    """
    folder = spice.workdir / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "benches"))
    import pfdcp

    saved_argv, saved_env = sys.argv, dict(os.environ)
    sys.argv = ["pfdcp.py", "--corner", spice.corner, "--dir", str(folder)]
    os.environ.pop("SIGNOFF_DIR", None)
    taken = []
    if "SIGNOFF_HEADER" in os.environ:
        path, taken = offset_netlist(spice, folder)
        os.environ["SIGNOFF_NETLIST"] = str(path)
    figures, error = {}, None
    before = _children_cpu()
    started = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            pfdcp.main(figures, started)
    except (pfdcp.BenchError, pfdcp.MeasureError, OSError, subprocess.SubprocessError) as caught:
        error = str(caught)
    finally:
        sys.argv = saved_argv
        os.environ.clear()
        os.environ.update(saved_env)
    (folder / "offset.log").write_text(output.getvalue() + (f"failed: {error}\n" if error else ""))
    spice.runs.append(("offset", _children_cpu() - before, None))
    return dict(figures=figures, error=error, taken=taken)


def agreement_fit(corner, workdir, band, points, spice=None):
    """Fit of one band for a step response at beta 0: the filter, pump and lag decks of the
    corner, and the band's tuning from (VCTRL, frequency) points measured elsewhere in the run.

    Delta and beta_eff stay at zero and nominal. A step at beta 0 does not see them, and a
    bench that sets delta from its own operating point at a code fits their product there.
    """
    spice = spice or Spice(corner, workdir)
    r1, c1, c2 = measure_filter(spice)
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise FitError(f"band {band} needs two points at distinct voltages, got {points}")
    fit = Fit(corner=corner, vdd=spice.vdd, tuning={band: points}, r1=r1, c1=c1, c2=c2)
    vctrl = fit.vctrl_for(fit.f_out, band)
    if vctrl is None:
        vctrl = float(np.mean([v for v, _ in points]))
    pump = measure_pump(spice, vctrl)
    fit.vmid = pump["vmid"]
    fit.icp_unit = 0.25 * (pump["up_lock"] + pump["down_lock"])
    lag = measure_lag(spice, band, vctrl, fit.gain(vctrl, band))
    fit.lag_poles_s, fit.lag_tail = lag["poles"], lag["tail"]
    fit.source = (f"filter, pump and lag decks of {corner} on {spice.cells_from}, band {band} "
                  "from the given points")
    return fit


def from_blocks(corner, workdir, spice=None):
    """Fit of a corner from its own block decks, with the pump, lag, hold and offset facts kept
    for printing and jitter."""
    spice = spice or Spice(corner, workdir)
    r1, c1, c2 = measure_filter(spice)
    vmid = measure_vmid(spice)
    tuning, fb_delay = measure_tuning(spice, vmid)
    fit = Fit(corner=corner, vdd=spice.vdd, vmid=vmid, tuning=tuning, r1=r1, c1=c1, c2=c2,
              div_delay_s=fb_delay)
    band, vctrl = fit.lock_band()
    pump = measure_pump(spice, vctrl)

    # the deck runs the pump at code 01, two units
    fit.icp_unit = 0.25 * (pump["up_lock"] + pump["down_lock"])

    lag = measure_lag(spice, band, vctrl, fit.kvco())
    fit.lag_poles_s, fit.lag_tail = lag["poles"], lag["tail"]

    hold = measure_hold(spice)
    fit.power_down_vctrl_v, fit.power_down_c1_v = hold["power_down"]
    fit.hold_tau_s, fit.hold_c1_tau_s = hold["vctrl_tau_s"], hold["c1_tau_s"]

    offset = measure_offset(spice)
    figures = offset["figures"]
    codes = [figures.get(f"beta_eff_{code}") for code in range(1, 5)]
    found = "static_phase_error_ps" in figures and all(c is not None for c in codes)
    if found:
        fit.delta_s = figures["static_phase_error_ps"] * 1e-12
        fit.beta_eff = [0.0] + [float(c) for c in codes]
    fit.provisional = not found or offset["error"] is not None
    fit.source = (f"python3 -m model bench at {corner}: block decks on {spice.cells_from} (filter, "
                  "VMID, ring tuning, pump, lag, hold, divider delay) and the offset bench's run "
                  "in the same folder (delta, beta_eff)"
                  + ("" if found else "; delta and beta_eff not measured"))
    return fit, dict(pump=pump, lag=lag, hold=hold, offset=offset)
