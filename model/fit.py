import csv
import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = range(8)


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
    c2: float = 1.83e-12
    delta_s: float = 0.0
    beta_eff: list = field(default_factory=lambda: [0.0, 0.25, 0.5, 0.75, 1.0])
    div_delay_s: float = 0.2e-9
    lockdet_tau_s: float = 100e-12
    vcmon_margin_v: float = 0.05
    hold_tau_s: float = 15e-9
    hold_c1_tau_s: float = 40e-9
    refmon_timeout_s: float = 20e-9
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

    def frequency(self, vctrl, band):
        """Ring frequency, linear between table points and beyond its ends."""
        v, f = self.curve(band)
        if vctrl <= v[0]:
            slope = (f[1] - f[0]) / (v[1] - v[0])
            return max(f[0] + slope * (vctrl - v[0]), 0.0)
        if vctrl >= v[-1]:
            slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
            return f[-1] + slope * (vctrl - v[-1])
        return float(np.interp(vctrl, v, f))

    def gain(self, vctrl, band):
        v, f = self.curve(band)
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
