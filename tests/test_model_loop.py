import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import Loop, provisional  # noqa: E402
from model import jitter, transfer  # noqa: E402


def locked(corner="tt", delta_s=None, us=2.0):
    fit = provisional(corner)
    if delta_s is not None:
        fit.delta_s = delta_s
    band, vctrl = fit.lock_band()
    loop = Loop(fit)
    loop.preset(band, vctrl + 0.02, theta_s=150e-12)
    events = loop.advance(us * 1e-6)
    return fit, loop, events


def test_acquires_625_mhz_at_beta_zero():
    fit, loop, events = locked()
    assert loop.f_ring == pytest.approx(625e6, rel=2e-5)
    assert abs(loop.error_s) < 1e-12
    flags = [e for e in events if e[1] in ("early", "late")][-64:]
    assert all(value == 1 for _, _, value in flags)


def test_events_come_in_time_order():
    fit, loop, events = locked(us=0.2)
    events += loop.advance(0.25e-6)
    times = [e[0] for e in events]
    assert times == sorted(times)
    assert all(t <= 0.25e-6 for t in times)


def test_div8_runs_at_an_eighth_of_the_ring():
    fit, loop, _ = locked()
    events = [e for e in loop.advance(3e-6) if e[1] == "div8"]
    rises = [t for t, _, value in events if value == 1]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    assert period == pytest.approx(8 / 625e6, rel=1e-4)


@pytest.mark.parametrize("code", [2, 4])
def test_beta_step_against_closed_form(code):
    fit, loop, _ = locked()
    start = loop.v_c1
    beta = fit.beta_eff[code]
    band, _ = fit.lock_band()
    shift = fit.f_out * beta * fit.delta_s / (fit.t_ref * fit.gain(start, band))
    tau = transfer.Plant(fit, code).settling_tau()

    loop.beta_code = code
    t0 = loop.t
    trace = []
    while loop.t < t0 + 8 * tau:
        loop.advance(loop.t + 20e-9)
        trace.append((loop.t - t0, loop.v_c1 - start))
    final = trace[-1][1]
    assert final == pytest.approx(shift, rel=0.03)
    t63 = next(t for t, v in trace if v / final > 1 - math.exp(-1))
    assert t63 == pytest.approx(tau, rel=0.1)

    # realignment holds the injection-point error at -delta, so the ring drifts beta delta a cycle
    assert loop.theta_s == pytest.approx(-fit.delta_s, abs=1e-12)
    assert loop.f_ring == pytest.approx(fit.f_out * (1 + beta * fit.delta_s / fit.t_ref), rel=2e-4)


def test_hold_takes_vctrl_and_c1_to_vmid():
    fit = provisional("tt")
    loop = Loop(fit)
    loop.preset(3, 1.1, v_c1=1.0)
    loop.hold = True
    loop.advance(0.3e-6)
    assert loop.vctrl == pytest.approx(fit.vmid, abs=2e-3)
    assert loop.v_c1 == pytest.approx(fit.vmid, abs=2e-3)


def test_pd_stops_the_divider():
    fit, loop, _ = locked(us=0.5)
    loop.pd = True
    events = loop.advance(1e-6)
    assert not [e for e in events if e[1] == "div8" and e[0] > 0.5e-6 + 1e-9]
    assert loop.f_ring == 0.0


def test_reset_holds_the_divider_low():
    fit, loop, _ = locked(us=0.5)
    loop.rstb = False
    events = [e for e in loop.advance(0.7e-6) if e[1] == "div8"]
    assert all(value == 0 for _, _, value in events)
    loop.rstb = True
    events = [e for e in loop.advance(0.8e-6) if e[1] == "div8"]
    assert len(events) > 10


def test_refok_follows_the_reference():
    fit, loop, _ = locked(us=0.5)
    loop.ref_running = False
    events = [e for e in loop.advance(0.7e-6) if e[1] == "refok"]
    assert [value for _, _, value in events] == [0]
    assert events[0][0] - 0.5e-6 < fit.refmon_timeout_s + fit.t_ref
    loop.ref_running = True
    events = [e for e in loop.advance(0.8e-6) if e[1] == "refok"]
    assert [value for _, _, value in events] == [1]


def test_vcmon_flags_the_window_edges():
    fit = provisional("tt")
    loop = Loop(fit)
    loop.preset(0, fit.window[0] + 0.03)
    loop.pd = True
    events = loop.advance(10e-9)
    assert ("vlow", 1) in [(name, value) for _, name, value in events]
    loop.preset(0, fit.window[1] - 0.01)
    events = loop.advance(20e-9)
    names = {(name, value) for _, name, value in events}
    assert ("vhigh", 1) in names and ("vlow", 0) in names


def test_lockdet_flags_a_late_ring():
    fit = provisional("tt")
    fit.delta_s = 0.0
    band, vctrl = fit.lock_band()
    loop = Loop(fit)
    loop.preset(band, vctrl, theta_s=300e-12)
    events = loop.advance(7e-9)
    flags = {name: value for _, name, value in events if name in ("early", "late")}
    assert flags == {"early": 1, "late": 0}


def test_reference_jitter_matches_the_transfer_functions():
    fit = provisional("tt")
    fit.delta_s = 0.0
    expected = jitter.output_jitter_from_reference(fit, 2, 3e-12)
    simulated = jitter.simulated_jitter_from_reference(fit, 2, 3e-12, duration_s=4e-6)
    assert simulated == pytest.approx(expected, rel=0.12)


def test_vcmon_sees_a_drift_that_the_phase_flags_miss():
    fit, loop, _ = locked(us=0.5)
    loop.beta_code = 2
    loop.drift = lambda t: -0.15 if t > 0.6e-6 else 0.0
    events = loop.advance(4e-6)
    assert ("vhigh", 1) in [(name, value) for _, name, value in events]
    flags = [value for _, name, value in events if name in ("early", "late")][-64:]
    assert all(flags)


# starving lag

def held(fit, band, before, after):
    """Loop at `before` with its lag settled, VCTRL and C1 moved to `after` at once, no pump."""
    loop = Loop(fit)
    loop.preset(band, before)
    loop.vctrl = loop.v_c1 = after
    return loop


@pytest.mark.parametrize("poles, tail", [([2e-9], []), ([1e-9, 3e-9], []),
                                         ([1e-9, 3e-9], [0.3, 10e-9])])
def test_ring_follows_a_control_step_through_the_lag(poles, tail):
    fit = provisional("tt")
    fit.lag_poles_s, fit.lag_tail = poles, tail
    band, vctrl = fit.lock_band()
    step, dt = 0.01, 2.5e-9

    def follows(t):
        taus = poles
        if len(taus) == 1:
            fast = 1 - math.exp(-t / taus[0])
        else:
            a, b = taus
            fast = 1 - (a * math.exp(-t / a) - b * math.exp(-t / b)) / (a - b)
        if not tail:
            return fast
        a, b, c = poles + [tail[1]]
        slow = 1 - (a * a * math.exp(-t / a) / ((a - b) * (a - c))
                    + b * b * math.exp(-t / b) / ((b - a) * (b - c))
                    + c * c * math.exp(-t / c) / ((c - a) * (c - b)))
        return (1 - tail[0]) * fast + tail[0] * slow

    loop = held(fit, band, vctrl, vctrl + step)
    start = loop.phase
    loop._commit(dt)
    assert loop.v_ring == pytest.approx(vctrl + step * follows(dt), abs=1e-9)
    assert loop.vctrl == pytest.approx(vctrl + step, abs=1e-12)

    # the phase takes the lagged voltage's area, on the gain at the start
    grid = np.linspace(0.0, dt, 4001)
    area = np.trapezoid([step * follows(t) for t in grid], grid)
    k = fit.gain(vctrl, band)
    expected = fit.frequency(vctrl, band) * dt + k * area
    assert loop.phase - start == pytest.approx(expected, abs=1e-7)


def test_lag_at_the_filter_pole_stays_finite():
    fit = provisional("tt")
    tau_p = fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
    band, vctrl = fit.lock_band()
    results = []
    for tau in (tau_p, tau_p * 1.001):
        fit.lag_poles_s = [tau]
        loop = Loop(fit)
        loop.preset(band, vctrl, v_c1=vctrl - 0.05)
        loop._commit(20e-9)
        results.append((loop.v_ring, loop.phase))
    assert results[0][0] == pytest.approx(results[1][0], abs=1e-5)
    assert results[0][1] == pytest.approx(results[1][1], abs=1e-4)


@pytest.mark.parametrize("code", [0, 2, 4])
def test_beta_step_with_the_lag_against_the_settling_tau(code):
    # beta_eff above 1 at code 4, as the offset bench measures it
    fit = provisional("tt")
    fit.lag_poles_s, fit.lag_tail = [2e-9, 2.5e-9], [0.3, 10e-9]
    fit.beta_eff = [0.0, 0.28, 0.59, 0.96, 1.43]
    band, vctrl = fit.lock_band()
    loop = Loop(fit)
    loop.preset(band, vctrl + 0.01)
    tau = transfer.Plant(fit, code, kvco=fit.gain(vctrl, band)).settling_tau()
    loop.beta_code = code

    # C1 read a whole number of reference cycles apart, so each read sees the same phase
    spacing = 8 * fit.t_ref
    trace = []
    while loop.t < 5.5 * tau:
        loop.advance(loop.t + spacing)
        trace.append((loop.t, loop.v_c1))
    moves = [(t, abs(b - a)) for (t, a), (_, b) in zip(trace, trace[1:]) if 2 * tau < t < 5 * tau]
    decay = math.log(moves[0][1] / moves[-1][1]) / (moves[-1][0] - moves[0][0])
    assert 1 / decay == pytest.approx(tau, rel=0.15)


# start-up

def test_start_is_where_the_powered_down_pump_leaves_vctrl_and_c1():
    fit = provisional("tt")
    fit.power_down_vctrl_v, fit.power_down_c1_v = 0.17, 0.2
    fit.hold_tau_s, fit.hold_c1_tau_s = 50e-9, 80e-9
    loop = Loop(fit)
    assert (loop.vctrl, loop.v_c1) == (0.17, 0.2)

    # HOLD drives nothing while PD holds the bias down
    loop.pd, loop.hold = True, True
    loop.advance(100e-9)
    assert (loop.vctrl, loop.v_c1) == (0.17, 0.2)

    loop.pd = False
    loop.advance(200e-9)
    assert loop.vctrl == pytest.approx(fit.vmid + (0.17 - fit.vmid) * math.exp(-2), rel=1e-6)
    assert loop.v_c1 == pytest.approx(fit.vmid + (0.2 - fit.vmid) * math.exp(-1.25), rel=1e-6)


def test_a_fit_without_a_power_down_state_starts_at_vmid():
    fit = provisional("tt")
    loop = Loop(fit)
    assert loop.vctrl == loop.v_c1 == fit.vmid


@pytest.mark.parametrize("code", [3, 4])
def test_overcorrecting_realignment_emits_each_edge_once(code):
    # beta_eff above 1 and the ring early at the reference pull the phase back behind the edge
    # just emitted; that edge must not come again, or the detector pairs the wrong edges
    fit = provisional("ff_cold")
    fit.delta_s = 6e-12
    fit.beta_eff = [0.0, 0.3, 0.6, 1.15, 1.75]
    band, vctrl = fit.lock_band()
    loop = Loop(fit)
    loop.preset(band, vctrl)
    loop.beta_code = code
    loop.record_edges = True
    loop.advance(4e-6)
    edges = np.array(loop.edges)
    late = edges[edges > 2e-6]
    assert np.all(np.diff(late) > 0.5 / 625e6)
    assert len(late) == pytest.approx(2e-6 * 625e6, abs=2)
    assert abs(loop.error_s) < 1e-12
