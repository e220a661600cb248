import json
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from .loop import Loop
from .transfer import Plant

BAND_LOW_HZ = 100e3
BAND_HIGH_HZ = 78e6
REFERENCE_JITTER_S = (1e-12, 3e-12)


class MissingData(Exception):
    pass


def _grid(points=4000):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def _integrate(psd, f):
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f)))


def reference_psd(fit, sigma_s):
    """One-sided PSD (s^2/Hz) of white reference edge jitter, flat up to f_ref / 2."""
    return 2 * sigma_s**2 / fit.f_ref


def output_jitter_from_reference(fit, code, sigma_s, icp=1):
    """rms output time error from white reference jitter, 100 kHz to 78 MHz."""
    f = _grid()
    gain = np.abs(Plant(fit, code, icp).reference_to_output(f)) ** 2
    return math.sqrt(_integrate(gain * reference_psd(fit, sigma_s), f))


def simulated_jitter_from_reference(fit, code, sigma_s, duration_s=10e-6, seed=1, icp=1):
    """rms time error of the ring's edges in the edge-by-edge loop, offset removed, as a check."""
    loop = Loop(fit, seed=seed, ref_jitter_rms_s=sigma_s)
    band, vctrl = fit.lock_band()
    loop.preset(band, vctrl)
    loop.icp = icp
    loop.beta_code = code
    loop.advance(3e-6)
    loop.record_edges = True
    loop.advance(3e-6 + duration_s)
    edges = np.array(loop.edges)
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (slope * index + offset)

    # same band as the integration, by FFT of the edge-time error
    spectrum = np.fft.rfft(error * np.hanning(len(error)))
    freq = np.fft.rfftfreq(len(error), slope)
    spectrum[(freq < BAND_LOW_HZ) | (freq > BAND_HIGH_HZ)] = 0
    power = np.sum(np.abs(spectrum[1:]) ** 2) * 2 / (len(error) * np.sum(np.hanning(len(error)) ** 2))
    return float(math.sqrt(power))


@dataclass
class NoiseInputs:
    """Transistor-level inputs of the random-jitter estimate, from the corner's own decks.

    ring_white_rad2hz and ring_flicker_rad2hz2 are the ring's phase-noise terms from the impulse
    sensitivity over the cycle and the node noise at the cycle's bias points (model/isf.py), so
    that the free ring's phase PSD is (white + flicker / f) / (2 pi f)^2. The starving bias's
    noise is referred to VCTRL (bias_v2hz) and the pump's output current noise is averaged over
    the reference cycle (pump_a2hz), each a spectrum at its frequencies.
    """
    ring_white_rad2hz: float = None
    ring_flicker_rad2hz2: float = None
    kvco_hz_per_v: float = None
    bias_frequency_hz: list = None
    bias_v2hz: list = None
    pump_frequency_hz: list = None
    pump_a2hz: list = None
    reference_jitter_s: float = 1e-12
    source: str = ""

    def missing(self):
        return [f.name for f in fields(self) if f.name != "source" and getattr(self, f.name) is None]

    @classmethod
    def read(cls, path):
        data = json.loads(Path(path).read_text())
        known = {f.name for f in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise MissingData(f"{path}: unknown names {sorted(unknown)}")
        return cls(**data)

    def to_json(self):
        return json.dumps({f.name: getattr(self, f.name) for f in fields(self)}, indent=1)


def _spectrum(frequency, values, f):
    """Log-log interpolation of a measured spectrum, flat beyond its ends."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.size < 2 or np.any(values <= 0):
        raise MissingData("a noise spectrum has under two points or a value not above zero")
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(values)))


def ring_phase_psd(inputs, f):
    """One-sided phase PSD (rad^2/Hz) of the free ring from its own node noise."""
    return (inputs.ring_white_rad2hz + inputs.ring_flicker_rad2hz2 / f) / (2 * math.pi * f) ** 2


def bias_phase_psd(inputs, f):
    """One-sided phase PSD (rad^2/Hz) of the free ring from its starving bias, as VCTRL noise."""
    return inputs.kvco_hz_per_v**2 * _spectrum(inputs.bias_frequency_hz, inputs.bias_v2hz, f) / f**2


def random_jitter(fit, code, inputs, icp=1):
    """rms random jitter (s) from ring, bias, pump and reference noise, 100 kHz to 78 MHz."""
    missing = (inputs if inputs is not None else NoiseInputs()).missing()
    if missing:
        raise MissingData("random jitter needs " + ", ".join(missing))
    plant = Plant(fit, code, icp)
    f = _grid()
    to_seconds = 1 / (2 * math.pi * fit.f_out) ** 2
    ring = np.abs(plant.ring_to_output(f)) ** 2 * to_seconds
    parts = {
        "ring": _integrate(ring * ring_phase_psd(inputs, f), f),
        "bias": _integrate(ring * bias_phase_psd(inputs, f), f),
        "pump": _integrate(np.abs(plant.pump_to_output(f)) ** 2
                           * _spectrum(inputs.pump_frequency_hz, inputs.pump_a2hz, f), f),
        "reference": _integrate(np.abs(plant.reference_to_output(f)) ** 2
                                * reference_psd(fit, inputs.reference_jitter_s), f),
    }
    return math.sqrt(sum(parts.values())), {k: math.sqrt(v) for k, v in parts.items()}


def jitter_table(fit, inputs, icp=1, sigmas=REFERENCE_JITTER_S):
    """Output jitter at every beta code, 100 kHz to 78 MHz: the ring's, the bias's and the
    pump's shares, and each reference jitter's share with the total it gives."""
    rows = []
    for code in range(len(fit.beta_eff)):
        row = dict(code=code, beta=fit.beta_eff[code])
        for sigma in sigmas:
            total, parts = random_jitter(fit, code, replace(inputs, reference_jitter_s=sigma), icp)
            row[f"reference_{sigma * 1e12:g}ps_s"] = parts["reference"]
            row[f"total_{sigma * 1e12:g}ps_s"] = total
        row.update(ring_s=parts["ring"], bias_s=parts["bias"], pump_s=parts["pump"])
        rows.append(row)
    return rows


def plot(results, path):
    """Total output jitter against beta_eff for [(fit, rows), ...], one line per corner and
    reference jitter."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    styles = {"total_1ps_s": ("1 ps", "o--"), "total_3ps_s": ("3 ps", "s-")}
    for fit, rows in results:
        betas = [row["beta"] for row in rows]
        for key, (label, style) in styles.items():
            axes.plot(betas, [row[key] * 1e12 for row in rows], style, markersize=3,
                      label=f"{fit.corner}, {label} rms reference")
    axes.set_title("total output jitter against beta_eff, 100 kHz to 78 MHz (model)", fontsize=9)
    axes.set_xlabel("beta_eff")
    axes.set_ylabel("output jitter (ps rms)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "python3 -m model tables (model/__main__.py)"})
    plt.close(figure)
