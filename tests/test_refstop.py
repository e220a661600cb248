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


def test_first_run_needs_successive_entries():
    good = [True, True, False, True, True, True, False]
    assert refstop.first_run(good, 3) == 3
    assert refstop.first_run(good, 2) == 0
    assert refstop.first_run(good, 4) is None


def test_in_window_reads_both_flags_before_the_next_edge():
    ref = np.arange(5) * T_REF
    t = np.linspace(0, 5 * T_REF, 5001)
    cycle = np.floor(t / T_REF)
    early = np.where(cycle != 2, 1.8, 0.0)
    late = np.where(cycle != 3, 1.8, 0.0)
    flags = refstop.in_window(ref, t, early, late, 0.9, 100 * PS)
    assert flags.tolist() == [True, True, False, False]


def test_high_time_of_a_pulse():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert refstop.high_time(t, v, 0.9, 0.0, 4e-9) == pytest.approx(2e-9, rel=1e-9)
    assert refstop.high_time(t, v, 0.9, 1.5e-9, 4e-9) == pytest.approx(1e-9, rel=1e-9)
    assert refstop.high_time(t, v, 0.9, 3.2e-9, 4e-9) == 0.0


def deck_setup(**extra):
    setup = dict(header="header.spice", netlist="netlist.spice", includes=[], vdd=1.8, band=1,
                 reset_release=3e-9, max_step=32 * PS, vctrl_start=0.74, lpf_nodes=[],
                 kick_ring=False, beta_at=250.5e-9)
    setup.update(extra)
    return setup


def injection_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("vinj")}


def test_deck_switches_every_beta_bit_on_and_off():
    points = refstop.reference_points(1e-9, T_REF, EDGE, 1.8, last=3, missing=5, count=12)
    text = refstop.refstop_deck(deck_setup(inj_off=400e-9), 1e-9, 80e-9, ["v(vctrl)"], "out.txt",
                                points, refstop.BETAS["one"])
    lines = injection_lines(text)
    for name in ("vinj3", "vinj2", "vinj1", "vinj0"):
        assert "2.505000e-07 0 2.506000e-07 1.8 4.000000e-07 1.8 4.001000e-07 0" in lines[name]


def test_deck_holds_beta_half_without_the_watchdog():
    points = refstop.reference_points(1e-9, T_REF, EDGE, 1.8, last=3, missing=5, count=12)
    text = refstop.refstop_deck(deck_setup(), 1e-9, 80e-9, ["v(vctrl)"], "out.txt", points,
                                refstop.BETAS["half"])
    lines = injection_lines(text)
    assert lines["vinj1"].endswith("2.506000e-07 1.8)")
    assert lines["vinj0"].endswith("2.506000e-07 1.8)")
    assert lines["vinj3"] == "vinj3 inj3_drv 0 dc 0"
    assert lines["vinj2"] == "vinj2 inj2_drv 0 dc 0"
