import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import injlock  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
T_REF = 6.4e-9


def locked_run(pattern, cycles=10, reft_lead=300 * PS, r7_after=20 * PS, fb_after=-5 * PS,
               charge=0.2e-15):
    """Edges and a VCTRL source current of a run that repeats `pattern` every reference cycle.

    The first period of the pattern is the one in which REFT rises, reft_lead before the
    PH0 edge that ends it.
    """
    pattern = np.asarray(pattern) * PS
    assert abs(pattern.sum() - T_REF) < 1e-15
    start = 10e-9
    ph0 = [start]
    for _ in range(cycles):
        for period in pattern:
            ph0.append(ph0[-1] + period)
    ph0 = np.array(ph0)
    reft = ph0[1:-1:4] - reft_lead
    ref = reft + 250 * PS
    fb = ref + fb_after
    r7 = reft + r7_after
    time = np.linspace(0, ph0[-1] + T_REF, 20001)
    current = np.full_like(time, charge / T_REF)
    edges = dict(ref=ref, fb=fb, ph0=ph0, reft=reft, r7=r7)
    return edges, time, current


def test_cycle_figures_read_the_pattern():
    edges, time, current = locked_run([1616.0, 1596.0, 1594.0, 1594.0])
    found = injlock.cycle_figures(edges, time, current, window=4)
    assert found["pattern"] == pytest.approx(np.array([1616.0, 1596.0, 1594.0, 1594.0]) * PS,
                                             abs=1e-3 * PS)
    assert found["dj_pp"] == pytest.approx(22 * PS, abs=1e-3 * PS)
    assert found["pull"] == pytest.approx(16 * PS, abs=1e-3 * PS)
    assert found["free_period"] == pytest.approx(1594.667 * PS, abs=1e-2 * PS)
    assert found["pattern_spread"] == pytest.approx(0, abs=1e-3 * PS)


def test_cycle_figures_read_phases_and_charge():
    edges, time, current = locked_run([1600.0] * 4, r7_after=37 * PS, fb_after=-6 * PS,
                                      charge=0.35e-15)
    found = injlock.cycle_figures(edges, time, current, window=4)
    assert found["r7_minus_reft"] == pytest.approx(37 * PS, abs=1e-3 * PS)
    assert found["fb_minus_ref"] == pytest.approx(-6 * PS, abs=1e-3 * PS)
    assert found["charge"] == pytest.approx(0.35e-15, rel=1e-3)


def test_cycle_figures_refuse_a_short_run():
    edges, time, current = locked_run([1600.0] * 4, cycles=3)
    with pytest.raises(MeasureError):
        injlock.cycle_figures(edges, time, current, window=4)


def test_operating_point_between_the_runs():
    # charge falls 0.24 fC a mV, R7 minus REFT 5 ps a mV, free period 0.66 ps a mV
    low = dict(charge=0.4e-15, free_period=1601.0 * PS, r7_minus_reft=43 * PS)
    high = dict(charge=-0.44e-15, free_period=1598.69 * PS, r7_minus_reft=25.5 * PS)
    point = injlock.operating_point((0.734, low), (0.7375, high))
    assert point["vctrl_operating"] == pytest.approx(0.734 + 0.4 / 0.84 * 0.0035, abs=1e-7)
    assert point["vctrl_natural"] == pytest.approx(0.734 + 1.0 / 2.31 * 0.0035, abs=1e-7)
    slope = (25.5 - 43) / 3.5
    neutral = 43 + slope * (point["vctrl_natural"] - 0.734) * 1e3
    operating = 43 + slope * (point["vctrl_operating"] - 0.734) * 1e3
    assert point["neutral_r7_minus_reft"] == pytest.approx(neutral * PS, abs=1e-3 * PS)
    assert point["offset"] == pytest.approx((operating - neutral) * PS, abs=1e-3 * PS)
    assert point["extrapolated"] == 0


def test_operating_point_reports_extrapolation():
    low = dict(charge=1.0e-15, free_period=1601.0 * PS, r7_minus_reft=43 * PS)
    high = dict(charge=0.5e-15, free_period=1600.5 * PS, r7_minus_reft=40 * PS)
    point = injlock.operating_point((0.70, low), (0.71, high))
    assert point["vctrl_operating"] == pytest.approx(0.72, abs=1e-9)
    assert point["extrapolated"] == pytest.approx(1.0, abs=1e-9)


def test_operating_point_refuses_equal_points():
    same = dict(charge=0.1e-15, free_period=1600 * PS, r7_minus_reft=0.0)
    with pytest.raises(MeasureError):
        injlock.operating_point((0.7, same), (0.7, same))
