import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import refstop  # noqa: E402
from loop import BenchError  # noqa: E402

PS = 1e-12
T_REF = 6.4e-9
EDGE = 100e-12


def rising_edges(points, level):
    t, v = np.array(points).T
    return measure.crossings(t, v, level)


def test_reference_leaves_out_the_gap():
    points = refstop.reference_points(1e-9, T_REF, EDGE, 1.8, last=3, missing=5, count=12)
    edges = rising_edges(points, 0.9)
    kept = [n for n in range(12) if not 3 < n <= 8]
    assert edges == pytest.approx(1e-9 + np.array(kept) * T_REF + EDGE / 2, abs=0.01 * PS)


def test_reference_stays_low_in_the_gap():
    points = refstop.reference_points(1e-9, T_REF, EDGE, 1.8, last=3, missing=5, count=12)
    t, v = np.array(points).T
    gap = (t > 1e-9 + 3 * T_REF + T_REF / 2 + EDGE) & (t < 1e-9 + 9 * T_REF)
    assert np.all(v[gap] == 0)
    assert np.all(np.diff(t) > 0)


def test_reference_refuses_a_gap_at_the_end():
    with pytest.raises(BenchError):
        refstop.reference_points(1e-9, T_REF, EDGE, 1.8, last=3, missing=8, count=12)


def test_nearest_errors_match_phase_errors():
    ref = np.arange(20) * T_REF + 1e-9
    fb = ref + np.linspace(-300, 300, 20) * PS
    assert refstop.nearest_errors(ref, fb) == pytest.approx(measure.phase_errors(ref, fb), abs=0.01 * PS)


def test_nearest_errors_keep_a_slipped_cycle():
    ref = np.arange(10) * T_REF
    fb = np.arange(8) * 1.3 * T_REF + 10 * PS
    errors = refstop.nearest_errors(ref, fb)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb)
    assert errors[0] == pytest.approx(10 * PS, abs=0.01 * PS)
    assert np.abs(errors).max() > T_REF / 2


def test_first_held_needs_a_whole_run():
    errors = np.array([80, 10, 20, 60, 5, 5, -5, 40, 70, 1, 2, 3, 4]) * PS
    assert refstop.first_held(errors, 50 * PS, 4) == 4
    assert refstop.first_held(errors, 50 * PS, 5) is None
    assert refstop.first_held(errors, 50 * PS, 1) == 1


def test_gap_frequency_of_a_slowing_ring():
    periods = np.linspace(1.6e-9, 2.0e-9, 50)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    found = refstop.gap_frequency(edges, -1e-9, edges[-1] + 1e-9)
    assert found["mean"] == pytest.approx(50 / edges[-1], rel=1e-9)
    assert found["high"] == pytest.approx(625e6, rel=1e-9)
    assert found["low"] == pytest.approx(500e6, rel=1e-9)
    assert found["longest"] == pytest.approx(2.0e-9, rel=1e-9)
