import copy
import math

from .fit import FitError
from .loop import Loop
from .transfer import Plant


class _Recorder(Loop):
    """Loop that keeps every detector comparison as (time, error)."""

    def __init__(self, fit):
        super().__init__(fit)
        self.comparisons = []

    def _flags(self, t, error):
        self.comparisons.append((float(t), float(error)))
        super()._flags(t, error)


def measured(fit, band, points, delta_s=None):
    """Copy of fit with band's tuning replaced by measured (vctrl, frequency) points.

    Two or more points are needed. Fit.frequency extends the outer pair's line, so two points
    near the lock point give the ring's local gain on either side.
    """
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise FitError(f"band {band} needs two or more points at distinct voltages, got {points}")
    adjusted = copy.deepcopy(fit)
    adjusted.tuning = dict(adjusted.tuning)
    adjusted.tuning[band] = points
    if delta_s is not None:
        adjusted.delta_s = float(delta_s)
    adjusted.source = f"{fit.source}; band {band} tuning measured"
    return adjusted


def vctrl_of(fit, band, frequency):
    """Control voltage of frequency in band, on the table's outer lines beyond its ends."""
    v, f = fit.curve(band)
    if frequency < f[0]:
        return float(v[0] + (frequency - f[0]) * (v[1] - v[0]) / (f[1] - f[0]))
    if frequency > f[-1]:
        return float(v[-1] + (frequency - f[-1]) * (v[-1] - v[-2]) / (f[-1] - f[-2]))
    return fit.vctrl_for(frequency, band)


def operating_frequency(fit, beta_code):
    """Ring frequency at which realignment and the pump both hold still.

    Realignment holds the ring's error at the injection point at -delta, so each reference
    cycle gives n = f (T + beta theta), with theta = -delta.
    """
    beta = fit.beta_eff[beta_code]
    return fit.f_out / (1 - beta * fit.delta_s / fit.t_ref)


def closed_form(fit, band, beta_code):
    return vctrl_of(fit, band, operating_frequency(fit, beta_code))


def delta_from_zero(fit, band, beta_code, vctrl_zero):
    """Delta that puts the model's operating point at vctrl_zero, the inverse of closed_form."""
    beta = fit.beta_eff[beta_code]
    if beta <= 0:
        raise FitError("delta cannot be read from the operating point at beta 0")
    frequency = fit.frequency(vctrl_zero, band)
    if frequency <= 0:
        raise FitError(f"the fit gives no frequency at {vctrl_zero:.4f} V in band {band}")
    return fit.t_ref * (1 - fit.f_out / frequency) / beta


def operating_point(fit, band, beta_code, phase=0.75, taus=8.0, cycles_limit=4000):
    """VCTRL and C1 of the model settled at beta_code, read `phase` of a reference cycle after
    a reference edge.

    The loop starts locked at beta 0 (the detector's null, at VCTRL of 625 MHz) and runs at
    beta_code for `taus` settling time constants, at most cycles_limit reference cycles.
    """
    v625 = vctrl_of(fit, band, fit.f_out)
    loop = Loop(fit)
    loop.preset(band, v625, theta_s=-fit.delta_s)
    loop.beta_code = beta_code
    tau = Plant(fit, beta_code, icp=loop.icp, kvco=fit.gain(v625, band)).settling_tau()
    cycles = min(cycles_limit, math.ceil(taus * tau / fit.t_ref))
    loop.advance((cycles + phase) * fit.t_ref)
    return dict(vctrl=loop.vctrl, v_c1=loop.v_c1, f_ring=loop.f_ring, theta_s=loop.theta_s,
                cycles=cycles, tau_s=tau)


def step_response(fit, band, vctrl, first_error_s, cycles):
    """Detector errors of the first `cycles` comparisons from band and vctrl (C1 at vctrl),
    with the first comparison at first_error_s, FB minus the detector's reference."""
    loop = _Recorder(fit)
    loop.preset(band, vctrl, theta_s=first_error_s - fit.delta_s)
    t = 0.0
    while len(loop.comparisons) < cycles:
        t += fit.t_ref
        loop.advance(t)
        if t > (cycles + 10) * fit.t_ref:
            raise FitError(f"{len(loop.comparisons)} comparisons in {cycles + 10} reference cycles")
    return [error for _, error in loop.comparisons[:cycles]]
