import math

import numpy as np

HEADROOM_V = 0.2
SMALLEST_MISMATCH = 1e-6


# a voltage a + b t + sum c exp(-r t) over one interval, as (a, b, [(r, c), ...])

def _value(terms, t):
    a, b, decays = terms
    return a + b * t + sum(c * math.exp(-r * t) for r, c in decays)


def _area(terms, t):
    a, b, decays = terms
    return a * t + 0.5 * b * t * t + sum(c * -math.expm1(-r * t) / r for r, c in decays)


def _lowpass(terms, tau, start):
    """Terms of a first-order low-pass of time constant tau driven by terms, from start."""
    a, b, decays = terms

    # a pole at the rate of a decay it is driven by moves off it by a hair, which keeps the form
    for r, _ in decays:
        if abs(1 - r * tau) < SMALLEST_MISMATCH:
            tau = (1 - SMALLEST_MISMATCH) / r
    out = []
    forced = a - b * tau
    for r, c in decays:
        out.append((r, c / (1 - r * tau)))
        forced += c / (1 - r * tau)
    out.append((1 / tau, start - forced))
    return a - b * tau, b, out


class Loop:
    """Edge-by-edge model of the realigned charge-pump loop.

    Phases are in ring cycles. The ring's injected edge (R7 rising) comes each time the ring phase
    crosses an integer, and the divider enables every n-th of them as FB. Detector errors are FB
    minus reference in seconds, positive when the ring is late.
    """

    def __init__(self, fit, seed=0, ref_jitter_rms_s=0.0, drift=None):
        self.fit = fit
        self.rng = np.random.default_rng(seed)
        self.ref_jitter_rms_s = ref_jitter_rms_s
        self.drift = drift

        # inputs
        self.band = 0
        self.beta_code = 0
        self.icp = 1
        self.hold = False
        self.pd = False
        self.rstb = True
        self.ref_running = True
        self.record_edges = False

        # state
        self.t = 0.0
        self.vctrl = fit.vmid if fit.power_down_vctrl_v is None else fit.power_down_vctrl_v
        self.v_c1 = fit.vmid if fit.power_down_c1_v is None else fit.power_down_c1_v
        self.lag = self._settled_lag(self.vctrl)
        self.phase = 0.0
        # the last ring edge emitted: a realignment at beta above 1 can pull the phase back below
        # it, and that edge must not come a second time
        self.last_edge = 0
        self.div_origin = 0
        self.fb_from = 0
        self.div8 = 0
        self.pfd = 0
        self.pfd_first_s = 0.0
        self.error_s = 0.0
        self.theta_s = 0.0
        self.last_fb_s = -math.inf
        self.last_ref_s = -math.inf
        self.pending_realign = None
        self.refok = 0
        self.vlow = None
        self.vhigh = None
        self.edges = []
        self._jitter = {}
        self._queue = []
        self._tick = 1
        self._ref_k = self._pfd_k = None
        self._was = (False, True)

    # presets

    def preset(self, band, vctrl, v_c1=None, theta_s=0.0):
        """Put the loop at a band, VCTRL and C1, with the next FB edge theta_s after its reference."""
        self.band = band
        self.vctrl = vctrl
        self.v_c1 = vctrl if v_c1 is None else v_c1
        self.lag = self._settled_lag(vctrl)
        t_ref = self._ref_time(self._next_ref_index(self.t))
        f = self.fit.frequency(vctrl, band)
        target = math.floor(self.phase) + self.fit.n
        self.phase = target - (t_ref + theta_s - self.t) * f
        self.last_edge = math.floor(self.phase)
        self.div_origin = target
        self.fb_from = target

    @property
    def f_ring(self):
        if self.pd:
            return 0.0
        return self.fit.frequency(self.v_ring, self.band) * (1 + self._drift(self.t))

    @property
    def v_ring(self):
        """Control voltage that the ring's frequency follows, VCTRL after the starving lag."""
        return self._lagged(self.lag, self.vctrl)

    def _settled_lag(self, vctrl):
        return [vctrl] * (len(self.fit.lag_poles_s) + (1 if self.fit.lag_tail else 0))

    def _lagged(self, states, vctrl):
        poles = len(self.fit.lag_poles_s)
        last = states[poles - 1] if poles else vctrl
        if not self.fit.lag_tail:
            return last
        share = self.fit.lag_tail[0]
        return (1 - share) * last + share * states[poles]

    @property
    def beta(self):
        return self.fit.beta_eff[self.beta_code]

    # reference

    def _ref_time(self, k):
        if k not in self._jitter:
            for index in range(max(self._jitter, default=k - 1) + 1, k + 1):
                self._jitter[index] = (self.rng.normal(0.0, self.ref_jitter_rms_s)
                                       if self.ref_jitter_rms_s > 0 else 0.0)
            for old in [i for i in self._jitter if i < k - 4]:
                del self._jitter[old]
        return k * self.fit.t_ref + self._jitter[k]

    def _next_ref_index(self, t, shift=0.0):
        k = max(1, math.floor((t - shift) / self.fit.t_ref))
        while self._ref_time(k) + shift <= t:
            k += 1
        return k

    def _drift(self, t):
        return self.drift(t) if self.drift is not None else 0.0

    # filter and ring between events

    def _current(self):
        if self.hold or self.pd or self.pfd == 0:
            return 0.0
        current = self.pfd * self.fit.icp(self.icp)
        if current > 0 and self.vctrl > self.fit.vdd - HEADROOM_V:
            return 0.0
        if current < 0 and self.vctrl < HEADROOM_V:
            return 0.0
        return current

    def _evolve(self, dt):
        """(phase, v_c1, vctrl, lag states) after dt, with the filter and the lag solved in
        closed form."""
        fit = self.fit
        v2, v1 = self.vctrl, self.v_c1
        if self.hold and not self.pd:
            a, b = math.exp(-dt / fit.hold_tau_s), math.exp(-dt / fit.hold_c1_tau_s)
            v2_end = fit.vmid + (v2 - fit.vmid) * a
            v1_end = fit.vmid + (v1 - fit.vmid) * b
            terms = (fit.vmid, 0.0, [(1 / fit.hold_tau_s, v2 - fit.vmid)])
        elif self.hold:
            # no bias, so HOLD's buffer cannot drive
            v2_end, v1_end = v2, v1
            terms = (v2, 0.0, [])
        else:
            current = self._current()
            c = fit.c1 + fit.c2
            tau = fit.r1 * fit.c1 * fit.c2 / c
            x0, q0 = v2 - v1, fit.c1 * v1 + fit.c2 * v2
            x_inf = current * fit.r1 * fit.c1 / c
            decay = math.exp(-dt / tau)
            x = x_inf + (x0 - x_inf) * decay
            v2_end = (q0 + current * dt + fit.c1 * x) / c
            v1_end = v2_end - x
            terms = ((q0 + fit.c1 * x_inf) / c, current / c,
                     [(1 / tau, fit.c1 * (x0 - x_inf) / c)])

        # starving lag from VCTRL to the ring's frequency
        states = []
        for tau, start in zip(fit.lag_poles_s, self.lag):
            terms = _lowpass(terms, tau, start)
            states.append(_value(terms, dt))
        area = _area(terms, dt)
        if fit.lag_tail:
            share, tau = fit.lag_tail
            tail = _lowpass(terms, tau, self.lag[-1])
            states.append(_value(tail, dt))
            area = (1 - share) * area + share * _area(tail, dt)
        if self.pd:
            return self.phase, v1_end, v2_end, states
        v_ring = self.v_ring
        f = fit.frequency(v_ring, self.band)
        k = fit.gain(v_ring, self.band)
        scale = 1 + self._drift(self.t)
        return self.phase + scale * (f * dt + k * (area - v_ring * dt)), v1_end, v2_end, states

    def _commit(self, dt):
        self.phase, self.v_c1, self.vctrl, self.lag = self._evolve(dt)
        self.t += dt

    def _crossing(self, target, dt_max):
        """Time to the ring phase reaching target within dt_max, or None."""
        if self.pd or self._evolve(dt_max)[0] < target:
            return None
        low, high = 0.0, dt_max
        f = max(self.f_ring, 1.0)
        dt = min(max((target - self.phase) / f, 0.0), dt_max)
        for _ in range(60):
            p = self._evolve(dt)[0]
            if abs(p - target) < 1e-9:
                break
            if p < target:
                low = dt
            else:
                high = dt
            dt -= (p - target) / f
            if not low < dt < high:
                dt = 0.5 * (low + high)
        return dt

    # events

    def _emit(self, t, name, value):
        self._queue.append((t, name, value))

    def _flags(self, t, error):
        self.error_s = error
        tau = self.fit.lockdet_tau_s
        self._emit(t, "early", int(error > -tau))
        self._emit(t, "late", int(error < tau))

    def _vcmon(self, t):
        low = int(self.vctrl < self.fit.window[0] + self.fit.vcmon_margin_v)
        high = int(self.vctrl > self.fit.window[1] - self.fit.vcmon_margin_v)
        if low != self.vlow:
            self.vlow = low
            self._emit(t, "vlow", low)
        if high != self.vhigh:
            self.vhigh = high
            self._emit(t, "vhigh", high)

    def _ring_edge(self, index):
        t = self.t
        if self.record_edges:
            self.edges.append(t)
        if not self.rstb or index < self.fb_from or (index - self.div_origin) % self.fit.n:
            return

        # divider output and feedback edge
        self.div8 ^= 1
        self._emit(float(t + self.fit.div_delay_s), "div8", self.div8)
        self.last_fb_s = t
        if self.pfd == 1:
            self.pfd = 0
            self._flags(t, float(t - self.pfd_first_s))
        elif self.pfd == 0 and not self.pd:
            self.pfd = -1
            self.pfd_first_s = t

        # late ring, realigned on its own edge
        if self.pending_realign is not None:
            t_ref, deadline = self.pending_realign
            self.pending_realign = None
            if t <= deadline:
                self._realign(t - t_ref)

    def _next_edge(self):
        return max(math.floor(self.phase), self.last_edge) + 1

    def _realign(self, theta):
        self.theta_s = theta
        self.phase += self.beta * theta * self.f_ring

    def _ref_injection(self, t):
        if not self.refok:
            self.refok = 1
            self._emit(t, "refok", 1)
        self.last_ref_s = t
        if self.beta <= 0 or self.pd or not self.rstb or self.hold:
            return
        window = 0.25 / max(self.f_ring, 1.0)
        if t - self.last_fb_s <= window:
            self._realign(self.last_fb_s - t)
        else:
            self.pending_realign = (t, t + window)

    def _ref_detector(self, t):
        if self.pd:
            return
        if self.pfd == -1:
            self.pfd = 0
            self._flags(t, self.pfd_first_s - t)
        elif self.pfd == 0:
            self.pfd = 1
            self.pfd_first_s = t
        else:
            # no feedback edge in a whole reference cycle
            self._flags(t, self.fit.t_ref)
            self.pfd_first_s = t

    def _inputs_changed(self):
        pd, rstb = self.pd, self.rstb
        was_pd, was_rstb = self._was
        if pd and not was_pd:
            self.pfd = 0
            self.pending_realign = None
        if not rstb and was_rstb:
            self.pending_realign = None
            if self.div8:
                self.div8 = 0
                self._emit(self.t, "div8", 0)
        if rstb and not was_rstb:
            self.div_origin = self._next_edge()
            self.fb_from = self.div_origin + self.fit.n
        self._was = (pd, rstb)

    def advance(self, t_end):
        """Run to t_end and return the events up to it, in time order."""
        self._inputs_changed()
        fit = self.fit
        tick = fit.t_ref / 2
        if self.vlow is None:
            self._vcmon(self.t)
        while self.t < t_end:
            candidates = [(t_end, "end"), (self.t + fit.t_ref / 4, "step"),
                          (self._tick * tick, "tick")]
            if self.ref_running:
                if self._ref_k is None:
                    self._ref_k = self._next_ref_index(self.t)
                    self._pfd_k = self._next_ref_index(self.t, -fit.delta_s)
                candidates.append((self._ref_time(self._ref_k), "ref"))
                candidates.append((self._ref_time(self._pfd_k) - fit.delta_s, "pfd"))
            else:
                self._ref_k = self._pfd_k = None
            if not self.ref_running and self.refok:
                candidates.append((max(self.last_ref_s + fit.refmon_timeout_s, self.t), "refmon"))
            t_next, kind = min(candidates)
            dt = max(t_next - self.t, 0.0)

            index = self._next_edge()
            crossing = self._crossing(index, dt)
            if crossing is not None:
                self._commit(crossing)
                self.phase = max(self.phase, float(index))
                self.last_edge = index
                self._ring_edge(index)
                continue
            self._commit(dt)
            self.t = t_next
            if kind == "ref":
                self._ref_k += 1
                self._ref_injection(t_next)
            elif kind == "pfd":
                self._pfd_k += 1
                self._ref_detector(t_next)
            elif kind == "tick":
                self._tick += 1
                self._vcmon(t_next)
            elif kind == "refmon":
                self.refok = 0
                self._emit(t_next, "refok", 0)
        self._queue.sort(key=lambda event: event[0])
        ready = [e for e in self._queue if e[0] <= t_end]
        self._queue = [e for e in self._queue if e[0] > t_end]
        return ready
