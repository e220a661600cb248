"""Linear model of the realigned loop.

H_vco and H_ref are those of the realignment model in 'All-Digital Phase-Locked Loop with
Programmable Phase Injection Locking' (master's thesis, section 3.3, equations 3.16 and 3.17),
with the causal hold term exp(-jwT/2) sinc(wT/2) in place of the printed exp(+jwT/2). They give
the output phase, which is the ring phase held between corrections.

The pump does not see that held phase. The detector compares the reference with the FB edge that
is being injected, before its correction, and that error is G = (1 - z^-1) / (1 - (1 - beta) z^-1)
times the free ring's phase error. The pump loop's gain is therefore Icp Kvco Z G / (s N). At low
frequency G is about sT / beta, where the held output phase has H_vco about sT (1/beta - 1/2).
"""

import math

import numpy as np

MIN_PHASE_MARGIN_DEG = 45.0


def _z1(f, t_ref):
    return np.exp(-2j * np.pi * np.asarray(f, dtype=float) * t_ref)


def hold(f, t_ref):
    """Zero-order hold over one reference period, normalised to 1 at DC and causal."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return np.exp(-0.5j * w * t_ref) * np.sinc(w * t_ref / (2 * np.pi))


def h_vco(f, beta, t_ref):
    return 1 - beta / (1 + (beta - 1) * _z1(f, t_ref)) * hold(f, t_ref)


def h_ref(f, beta, t_ref, n):
    return n * beta / (1 + (beta - 1) * _z1(f, t_ref)) * hold(f, t_ref)


def h_detector(f, beta, t_ref):
    z1 = _z1(f, t_ref)
    return (1 - z1) / (1 - (1 - beta) * z1)


def z_filter(f, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


class Plant:
    """Loop parameters at one corner, beta code and pump setting."""

    def __init__(self, fit, code, icp=1, kvco=None):
        self.fit = fit
        self.code = code
        self.beta = fit.beta_eff[code]
        self.icp = fit.icp(icp)
        self.kvco = fit.kvco() if kvco is None else kvco
        self.t_ref = fit.t_ref
        self.n = fit.n

    def pump_ring(self, f):
        """Icp Kvco Z / (s N), the plain pump loop (ring phase per reference phase)."""
        fit = self.fit
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.icp * self.kvco * z_filter(f, fit.r1, fit.c1, fit.c2) * fit.lag(f)
                / (s * self.n))

    def open_loop(self, f, view="detector"):
        if view == "detector":
            return self.pump_ring(f) * h_detector(f, self.beta, self.t_ref)
        if view == "held":
            return self.pump_ring(f) * h_vco(f, self.beta, self.t_ref)
        raise ValueError(view)

    def reference_to_output(self, f):
        """Output time error over reference time error."""
        loop = self.open_loop(f)
        return (h_vco(f, self.beta, self.t_ref) * loop / (1 + loop)
                + h_ref(f, self.beta, self.t_ref, self.n) / self.n)

    def ring_to_output(self, f):
        loop = self.open_loop(f)
        return h_vco(f, self.beta, self.t_ref) / (1 + loop)

    def pump_to_output(self, f):
        """Output time error per ampere of pump noise current."""
        fit = self.fit
        s = 2j * np.pi * np.asarray(f, dtype=float)
        ring_seconds = (self.kvco * z_filter(f, fit.r1, fit.c1, fit.c2) * fit.lag(f)
                        / (s * fit.f_out))
        return h_vco(f, self.beta, self.t_ref) * ring_seconds / (1 + self.open_loop(f))

    def crossover(self, view="detector"):
        """(crossover Hz, phase margin deg) of the open loop, first unity crossing from above."""
        f = np.logspace(3, math.log10(0.5 / self.t_ref), 4000)
        loop = self.open_loop(f, view)
        magnitude = np.abs(loop)
        below = np.nonzero(magnitude < 1)[0]
        if magnitude[0] < 1 or below.size == 0:
            raise ValueError("open loop has no unity crossing between 1 kHz and f_ref / 2")
        i = below[0]
        low, high = f[i - 1], f[i]
        for _ in range(80):
            mid = math.sqrt(low * high)
            if abs(self.open_loop(mid, view)) > 1:
                low = mid
            else:
                high = mid
        fc = math.sqrt(low * high)
        return fc, 180.0 + self.phase_deg(fc, view)

    def phase_deg(self, f, view="detector"):
        """Open-loop phase, summed from its factors so that it needs no unwrapping."""
        fit = self.fit
        w = 2 * np.pi * f
        tau_p = fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
        extra = (h_detector(f, self.beta, self.t_ref) if view == "detector"
                 else h_vco(f, self.beta, self.t_ref))
        phase = math.atan(w * fit.r1 * fit.c1) - math.atan(w * tau_p) - math.pi + np.angle(extra)
        phase -= sum(math.atan(w * tau) for tau in fit.lag_poles_s)
        if fit.lag_tail:
            share, tau = fit.lag_tail
            phase += math.atan(w * (1 - share) * tau) - math.atan(w * tau)
        return math.degrees(phase)

    def settling_tau(self):
        """Time constant of the slowest closed-loop pole, with G near sT / (beta (1 + s tau_r)).

        tau_r = T / |ln |1 - beta|| puts G's pole where realignment's own error decays, by
        |1 - beta| a reference cycle. The form beta + (1 - beta) sT holds that pole only for beta
        below 1, and puts it in the right half-plane above.
        """
        fit = self.fit
        c = fit.c1 + fit.c2
        tau_p = fit.r1 * fit.c1 * fit.c2 / c
        t = self.t_ref
        gain = self.icp * self.kvco * t
        remaining = abs(1 - self.beta)
        if self.beta == 0:
            slope = t
        elif remaining == 0:
            slope = 0.0
        else:
            slope = t * self.beta / abs(math.log(remaining))

        # n C s (1 + s tau_p) (beta + slope s) D(s) + Icp K T (1 + s R1 C1) N(s) = 0, with N / D
        # the starving lag
        lag_n, lag_d = np.array([1.0]), np.array([1.0])
        for tau in fit.lag_poles_s:
            lag_d = np.polymul(lag_d, [tau, 1.0])
        if fit.lag_tail:
            share, tau = fit.lag_tail
            lag_d = np.polymul(lag_d, [tau, 1.0])
            lag_n = np.array([(1 - share) * tau, 1.0])
        left = np.polymul(np.polymul([self.n * c, 0.0], [tau_p, 1.0]), [slope, self.beta])
        right = np.polymul([gain * fit.r1 * fit.c1, gain], lag_n)
        roots = np.roots(np.polyadd(np.polymul(left, lag_d), right))
        return 1.0 / min(-r.real for r in roots)


def table(fit, icp=1):
    rows = []
    for code in range(len(fit.beta_eff)):
        plant = Plant(fit, code, icp)
        fc, pm = plant.crossover()
        fc_held, pm_held = plant.crossover("held")
        rows.append(dict(code=code, beta=plant.beta, crossover_hz=fc, phase_margin_deg=pm,
                         settling_tau_s=plant.settling_tau(), crossover_held_hz=fc_held,
                         phase_margin_held_deg=pm_held))
    return rows
