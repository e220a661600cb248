import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# approx keeps an absolute floor of 1e-12 unless abs is given, which would hide errors in
# picoseconds and picocoulombs, so every tolerance here names abs
PS = 1e-12
F_OUT = 625e6
F_REF = 156.25e6


def sine(frequency, phase=0.0, cycles=20, points=200):
    t = np.arange(cycles * points + 1) / (frequency * points)
    return t, np.sin(2 * math.pi * frequency * t + phase)


def square(period, duty, edge, cycles=10, step=1e-12):
    # trapezoid wave: rising ramp centred on k*period, falling ramp centred on k*period + duty*period
    t = np.arange(round(cycles * period / step)) * step
    phase = np.mod(t + period / 2, period) - period / 2
    high = np.clip(0.5 + phase / edge, 0, 1)
    low = np.clip(0.5 - (phase - duty * period) / edge, 0, 1)
    return t, np.minimum(high, low)


def carrier(count, frequency=F_OUT, start=0.3e-9):
    return start + np.arange(count) / frequency


# wrdata reader

def test_rc_file_from_ngspice_matches_closed_form():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt", ["v(out)", "i(v1)"])
    t = data["time"]
    assert len(t) == 261
    assert np.all(np.diff(t) > 0)
    for when in (0.5e-9, 1e-9, 2e-9, 4e-9):
        assert np.interp(when, t, data["v(out)"]) == pytest.approx(1 - math.exp(-when / 1e-9), abs=2e-4)
        assert np.interp(when, t, data["i(v1)"]) == pytest.approx(-math.exp(-when / 1e-9) / 1e3, rel=1e-3, abs=0)


def test_rc_file_half_crossing_and_charge():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt", ["v(out)", "i(v1)"])
    t = data["time"]
    rising = measure.crossings(t, data["v(out)"], 0.5)
    assert rising == pytest.approx([math.log(2) * 1e-9], abs=0.5 * PS)
    assert len(measure.crossings(t, data["v(out)"], 0.5, rising=False)) == 0
    charge = measure.net_charge(t, -data["i(v1)"], 1e-9, 4e-9)
    assert charge == pytest.approx(1e-12 * (math.exp(-1) - math.exp(-4)), rel=1e-3, abs=0)


def test_bare_node_name_reads_voltage_column():
    data = measure.read_wrdata(CASES / "rc_wrdata.txt", ["out", "I(V1)"])
    reference = measure.read_wrdata(CASES / "rc_wrdata.txt", ["v(out)", "i(v1)"])
    assert np.array_equal(data["out"], reference["v(out)"])
    assert np.array_equal(data["I(V1)"], reference["i(v1)"])


def test_absent_vector_raises():
    with pytest.raises(MeasureError, match="not in the file"):
        measure.read_wrdata(CASES / "rc_wrdata.txt", ["v(in)"])


def test_missing_file_raises():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(CASES / "no_such_wrdata.txt", ["v(out)"])


@pytest.mark.parametrize("name, message", [
    ("empty_wrdata.txt", "empty"),
    ("header_only_wrdata.txt", "no data"),
    ("truncated_wrdata.txt", "truncated"),
    ("truncated_number_wrdata.txt", "truncated"),
    ("short_row_wrdata.txt", "line 4: 2 fields"),
    ("long_row_wrdata.txt", "line 4: 4 fields"),
    ("garbled_wrdata.txt", "line 4: '7.996#0128e-04' is not a number"),
    ("nan_wrdata.txt", "line 4: v\\(out\\) is nan"),
    ("inf_wrdata.txt", "line 4: v\\(out\\) is inf"),
    ("repeated_time_wrdata.txt", "line 4: time .* does not increase"),
    ("no_names_wrdata.txt", "first line must name the columns"),
])
def test_bad_wrdata_raises(name, message):
    assert (CASES / name).exists()
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["v(out)"])


# crossings

def test_sine_crossings_at_zero():
    t, v = sine(1e9, phase=0.123)
    shift = 0.123 / (2 * math.pi * 1e9)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert len(rising) == 20 and len(falling) == 20
    assert rising == pytest.approx(np.arange(1, 21) * 1e-9 - shift, abs=0.1 * PS)
    assert falling == pytest.approx(np.arange(20) * 1e-9 + 0.5e-9 - shift, abs=0.1 * PS)


def test_sine_crossings_at_offset_level():
    t, v = sine(1e9, phase=0.123)
    shift = 0.123 / (2 * math.pi * 1e9)
    rising = measure.crossings(t, v, 0.5)
    falling = measure.crossings(t, v, 0.5, rising=False)
    assert rising == pytest.approx(np.arange(20) * 1e-9 + 1e-9 / 12 - shift, abs=0.1 * PS)
    assert falling == pytest.approx(np.arange(20) * 1e-9 + 5e-9 / 12 - shift, abs=0.1 * PS)


def test_square_wave_duty_tells_rising_from_falling():
    period = 1.6e-9
    t, v = square(period, duty=0.3, edge=40e-12)
    rising = measure.crossings(t, v, 0.5)
    falling = measure.crossings(t, v, 0.5, rising=False)
    assert rising == pytest.approx(np.arange(1, 10) * period, abs=0.1 * PS)
    assert falling == pytest.approx(np.arange(10) * period + 0.3 * period, abs=0.1 * PS)
    assert (falling[1:] - rising) == pytest.approx(np.full(9, 0.3 * period), abs=0.1 * PS)


def test_level_never_crossed_gives_no_edges():
    t, v = sine(1e9)
    assert len(measure.crossings(t, v, 1.5)) == 0
    assert len(measure.crossings(t, v, -1.5, rising=False)) == 0


def test_touching_the_level_gives_one_edge_each_way():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0], abs=1e-12)
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([1.0], abs=1e-12)


def test_crossings_reject_bad_input():
    t, v = sine(1e9)
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossings(t, v, float("nan"))
    with pytest.raises(MeasureError, match="points but"):
        measure.crossings(t, v[:-1], 0.0)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.crossings(t[::-1], v, 0.0)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossings(t, v, 0.0)


# periods and deterministic jitter

def test_periods():
    edges = np.array([1.0, 2.5, 3.25, 5.0]) * 1e-9
    assert measure.periods(edges) == pytest.approx(np.array([1.5, 0.75, 1.75]) * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("edges", [[], [1e-9], [np.nan, 1e-9], [2e-9, 1e-9]])
def test_periods_reject_bad_edges(edges):
    with pytest.raises(MeasureError):
        measure.periods(edges)


@pytest.mark.parametrize("spans", [[1.60, 1.62, 1.59, 1.61], [1.61, 1.59, 1.62, 1.60]])
def test_dj_pp_either_order(spans):
    edges = np.concatenate([[0.0], np.cumsum(spans)]) * 1e-9
    assert measure.dj_pp(edges) == pytest.approx(30 * PS, abs=1e-6 * PS)


def test_dj_pp_needs_two_periods():
    with pytest.raises(MeasureError, match="at least 3"):
        measure.dj_pp([0.0, 1.6e-9])


# time-interval error

def test_tie_of_known_deviation():
    # the deviation has zero mean and no slope, so the line leaves it unchanged
    deviation = np.array([1, -1, -1, 1, 1, -1, -1, 1]) * 2 * PS
    edges = carrier(8, start=5e-6) + deviation
    assert measure.tie(edges) == pytest.approx(deviation, abs=1e-4 * PS)


def test_tie_late_edge_is_positive():
    edges = carrier(9)
    edges[4] += 3 * PS
    error = measure.tie(edges)
    assert error[4] == pytest.approx(3 * PS * (1 - 1 / 9), abs=1e-4 * PS)
    assert error.argmax() == 4


def test_tie_of_clean_clock_is_zero():
    assert np.abs(measure.tie(carrier(100, start=3e-6))).max() < 1e-4 * PS


def test_tie_needs_three_edges():
    with pytest.raises(MeasureError):
        measure.tie(carrier(2))


# spur

def spurred(count, amplitude, offset=F_REF, phase=0.7, frequency=F_OUT):
    n = np.arange(count)
    return carrier(count, frequency, start=2e-6) + amplitude * np.cos(2 * math.pi * offset * n / frequency + phase)


@pytest.mark.parametrize("amplitude", [0.5 * PS, 1 * PS, 2 * PS])
@pytest.mark.parametrize("count", [1000, 1003])
def test_spur_of_known_tie(amplitude, count):
    expected = 20 * math.log10(math.pi * F_OUT * amplitude)
    assert measure.spur_dbc(spurred(count, amplitude), F_REF) == pytest.approx(expected, abs=0.1)


def test_spur_amplitude_doubling_adds_six_db():
    low = measure.spur_dbc(spurred(1003, 1 * PS), F_REF)
    high = measure.spur_dbc(spurred(1003, 2 * PS), F_REF)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_at_offset_that_is_not_a_divisor():
    edges = spurred(2000, 1 * PS, offset=10e6, frequency=626e6)
    expected = 20 * math.log10(math.pi * 626e6 * PS)
    assert measure.spur_dbc(edges, 10e6) == pytest.approx(expected, abs=0.1)


def test_spur_absent_is_far_below():
    edges = spurred(1000, 1 * PS, offset=F_REF)
    assert measure.spur_dbc(edges, 50e6) < 20 * math.log10(math.pi * F_OUT * PS) - 40


def test_spur_rejects_bad_offset_and_short_record():
    edges = spurred(1000, 1 * PS)
    with pytest.raises(MeasureError, match="half the carrier"):
        measure.spur_dbc(edges, F_OUT / 2)
    with pytest.raises(MeasureError, match="half the carrier"):
        measure.spur_dbc(edges, -F_REF)
    with pytest.raises(MeasureError, match="fewer than two periods"):
        measure.spur_dbc(edges[:7], F_REF)


def test_spur_of_clean_clock_is_negligible():
    assert measure.spur_dbc(carrier(1000, start=5e-6), F_REF) < -200


# phase against the reference

def reference(count=64, start=1e-9):
    return start + np.arange(count) / F_REF


def test_lagging_feedback_gives_positive_error():
    ref = reference()
    assert measure.phase_errors(ref, ref + 20 * PS) == pytest.approx(np.full(64, 20 * PS), abs=1e-6 * PS)
    assert measure.phase_errors(ref, ref - 30 * PS) == pytest.approx(np.full(64, -30 * PS), abs=1e-6 * PS)


def test_nearest_of_many_feedback_edges_is_taken():
    ref = reference()
    ring = np.arange(-1, 4 * 64 + 1) / F_OUT + ref[0] - 7 * PS
    assert measure.phase_errors(ref, ring) == pytest.approx(np.full(64, -7 * PS), abs=1e-6 * PS)


def test_missing_feedback_edge_raises():
    ref = reference()
    feedback = np.delete(ref + 10 * PS, 40)
    with pytest.raises(MeasureError, match="1 reference edges have no feedback edge"):
        measure.phase_errors(ref, feedback)


def test_end_time_drops_unfinished_reference_edges():
    ref = reference()
    feedback = ref[:-1] + 10 * PS
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, feedback)
    errors = measure.phase_errors(ref, feedback, t_end=ref[-1] + 5 * PS)
    assert errors == pytest.approx(np.full(63, 10 * PS), abs=1e-6 * PS)


def test_phase_errors_need_reference_period():
    with pytest.raises(MeasureError):
        measure.phase_errors(reference(1), reference(1))
    with pytest.raises(MeasureError):
        measure.phase_errors(reference(), [])


@pytest.mark.parametrize("late, early", [(3 * PS, -5 * PS), (-3 * PS, 5 * PS), (5 * PS, -3 * PS)])
def test_lock_error_takes_largest_magnitude(late, early):
    ref = reference(100)
    offsets = np.full(100, 1 * PS)
    offsets[80] = early
    offsets[90] = late
    offsets[:50] = 200 * PS
    assert measure.lock_error(ref, ref + offsets, cycles=32) == pytest.approx(5 * PS, abs=1e-6 * PS)


def test_lock_error_ignores_acquisition_before_window():
    ref = reference(100)
    feedback = ref[40:] + 2 * PS
    assert measure.lock_error(ref, feedback) == pytest.approx(2 * PS, abs=1e-6 * PS)
    with pytest.raises(MeasureError, match="no feedback edge"):
        measure.lock_error(ref, feedback, cycles=64)


def test_lock_error_needs_enough_cycles():
    ref = reference(31)
    with pytest.raises(MeasureError, match="31 reference edges, 32 are needed"):
        measure.lock_error(ref, ref + PS)
    assert measure.lock_error(ref, ref + PS, cycles=31) == pytest.approx(PS, abs=1e-6 * PS)


# supply charge and power

def test_net_charge_of_ramp_with_interpolated_ends():
    t = np.linspace(0, 10e-9, 11)
    i = 1e-3 * t / 10e-9
    expected = 1e-3 / 10e-9 * ((7.5e-9) ** 2 - (2.25e-9) ** 2) / 2
    assert measure.net_charge(t, i, 2.25e-9, 7.5e-9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert measure.net_charge(t, -i, 2.25e-9, 7.5e-9) == pytest.approx(-expected, rel=1e-9, abs=0)


def test_net_charge_rejects_bad_window():
    t = np.linspace(0, 10e-9, 11)
    i = np.ones(11)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.net_charge(t, i, 1e-9, 11e-9)
    with pytest.raises(MeasureError, match="not before"):
        measure.net_charge(t, i, 5e-9, 5e-9)
    i[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.net_charge(t, i, 1e-9, 9e-9)


def test_mean_power_of_pulsed_current():
    # 4 mA for a quarter of each 6.4 ns cycle is 1 mA on average
    t, pulses = square(6.4e-9, duty=0.25, edge=10e-12, cycles=20)
    power = measure.mean_power(t, 4e-3 * pulses, 1.8, 3.2e-9, 3.2e-9 + 16 * 6.4e-9)
    assert power == pytest.approx(1.8e-3, rel=1e-3, abs=0)


def test_mean_power_rejects_negative_current_and_vdd():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="negative"):
        measure.mean_power(t, np.full(11, -1e-3), 1.8, 0, 10e-9)
    with pytest.raises(MeasureError, match="vdd must be positive"):
        measure.mean_power(t, np.full(11, 1e-3), -1.8, 0, 10e-9)


# settling windows

def alternating(count, period, swing, start=0.0):
    spans = period + swing / 2 * np.where(np.arange(count - 1) % 2, 1.0, -1.0)
    return start + np.concatenate([[0.0], np.cumsum(spans)])


def test_window_stats():
    edges = alternating(401, 1.6e-9, 20 * PS)
    stats = measure.window_stats(edges, 100 * 1.6e-9 - 1 * PS, 300 * 1.6e-9 + 1 * PS)
    assert stats["count"] == 201
    assert stats["mean_period"] == pytest.approx(1.6e-9, rel=1e-9, abs=0)
    assert stats["dj_pp"] == pytest.approx(20 * PS, abs=1e-6 * PS)


def test_window_stats_rejects_window_past_the_edges():
    edges = alternating(101, 1.6e-9, 20 * PS)
    with pytest.raises(MeasureError, match="outside the edges"):
        measure.window_stats(edges, 50e-9, 250e-9)
    with pytest.raises(MeasureError, match="at least 3"):
        measure.window_stats(edges, 10e-9, 12e-9)


def test_settling_clock_agrees_only_late():
    # 20 ps of alternating jitter keeps DJ steady while the period settles
    count = np.arange(2000)
    spans = 1.6e-9 * (1 + 0.01 * np.exp(-count / 200)) + np.where(count % 2, 10 * PS, -10 * PS)
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    width = 300 * 1.6e-9
    early, details = measure.windows_agree(edges, 0.0, 400 * 1.6e-9, width)
    assert not early
    assert details["period_difference"] > 1e-4
    late, details = measure.windows_agree(edges, 1300 * 1.6e-9, 1650 * 1.6e-9, width)
    assert late
    assert details["first"]["mean_period"] > details["second"]["mean_period"]


@pytest.mark.parametrize("swings, agree", [
    ((20 * PS, 22 * PS), False),
    ((22 * PS, 20 * PS), False),
    ((20 * PS, 20.5 * PS), True),
    ((20.5 * PS, 20 * PS), True),
])
def test_windows_agree_on_dj_either_order(swings, agree):
    first = alternating(201, 1.6e-9, swings[0])
    second = alternating(201, 1.6e-9, swings[1], start=first[-1] + 1.6e-9)
    edges = np.concatenate([first, second])
    result, details = measure.windows_agree(edges, 10e-9, first[-1] + 10e-9, 250e-9)
    assert result is agree
    assert details["dj_difference"] == pytest.approx(abs(swings[0] - swings[1]) / max(swings), rel=1e-6, abs=0)


@pytest.mark.parametrize("periods, agree", [
    ((1.6e-9, 1.6e-9 * (1 + 2e-4)), False),
    ((1.6e-9 * (1 + 2e-4), 1.6e-9), False),
    ((1.6e-9, 1.6e-9 * (1 + 5e-5)), True),
])
def test_windows_agree_on_period_either_order(periods, agree):
    first = alternating(201, periods[0], 20 * PS)
    second = alternating(201, periods[1], 20 * PS, start=first[-1] + periods[1])
    edges = np.concatenate([first, second])
    result, _ = measure.windows_agree(edges, 10e-9, first[-1] + 10e-9, 250e-9)
    assert result is agree


def test_dj_floor_lets_tiny_jitter_agree():
    first = alternating(201, 1.6e-9, 0.10 * PS)
    second = alternating(201, 1.6e-9, 0.15 * PS, start=first[-1] + 1.6e-9)
    edges = np.concatenate([first, second])
    assert not measure.windows_agree(edges, 10e-9, first[-1] + 10e-9, 250e-9)[0]
    assert measure.windows_agree(edges, 10e-9, first[-1] + 10e-9, 250e-9, dj_floor=0.1 * PS)[0]


# settling judged on VCTRL and the period

T_SEG = 2.5e-6
WIDTH = 16 / F_REF
GAP = 1e-6


def realigned_edges(periods, stop=T_SEG, start=0.1e-9):
    """Edges repeating a pattern of periods, as realignment leaves them."""
    pattern = np.asarray(periods)
    count = int(stop / pattern.mean()) + 8
    steps = np.resize(pattern, count)
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def control(level, slope=0.0, ripple=2e-3):
    t = np.arange(0, T_SEG + 0.5e-9, 0.5e-9)
    saw = ripple * (np.mod(t * F_REF, 1.0) - 0.5)
    return t, level + slope * t + saw


SETTLED_EDGES = realigned_edges([1612 * PS, 1596 * PS, 1596 * PS, 1596 * PS])


def test_settled_segment_reads_settled():
    t, v = control(0.73)
    found = measure.settling(t, v, SETTLED_EDGES, 0.0, T_SEG, WIDTH, GAP, 1e-3, dj_floor=0.5 * PS)
    assert found["settled"] and found["vctrl_settled"] and found["period_settled"]
    assert found["vctrl_span"] < 1e-4
    assert found["settle_time"] == pytest.approx(0.0, abs=WIDTH)
    assert found["windows"]["second"]["dj_pp"] == pytest.approx(16 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("slope", [8e3, -8e3])
def test_slow_vctrl_ramp_under_a_flat_detector_error_is_unsettled(slope):
    # realignment holds the feedback edge on the reference while VCTRL still moves 8 mV a us
    reference = np.arange(64) / F_REF + 1e-9
    feedback = reference + 3 * PS
    errors = measure.phase_errors(reference, feedback)
    assert np.ptp(errors) == pytest.approx(0.0, abs=1e-3 * PS)
    t, v = control(0.73, slope)
    found = measure.settling(t, v, SETTLED_EDGES, 0.0, T_SEG, WIDTH, GAP, 1e-3, dj_floor=0.5 * PS)
    assert not found["settled"]
    assert not found["vctrl_settled"]
    assert found["period_settled"]
    held = math.floor((GAP + WIDTH) / WIDTH + 1e-9)
    assert found["vctrl_span"] == pytest.approx(abs(slope) * (held - 1) * WIDTH, rel=0.01)
    assert found["settle_time"] > 2.0e-6


@pytest.mark.parametrize("first, second", [(1600 * PS, 1600.4 * PS), (1600.4 * PS, 1600 * PS)])
def test_period_moving_between_windows_is_unsettled(first, second):
    early = realigned_edges([first], stop=1.9e-6)
    late = early[-1] + realigned_edges([second], stop=T_SEG - early[-1], start=second)
    edges = np.concatenate([early, late])
    t, v = control(0.73)
    found = measure.settling(t, v, edges, 0.0, T_SEG, WIDTH, GAP, 1e-3)
    assert found["vctrl_settled"]
    assert not found["period_settled"] and not found["settled"]
    assert found["windows"]["period_difference"] == pytest.approx(0.4 / 1600.4, rel=0.01)


@pytest.mark.parametrize("first, second", [(16 * PS, 20 * PS), (20 * PS, 16 * PS)])
def test_dj_moving_between_windows_is_unsettled(first, second):
    def pattern(dj):
        return [1600 * PS + 0.75 * dj, 1600 * PS - 0.25 * dj, 1600 * PS - 0.25 * dj, 1600 * PS - 0.25 * dj]
    early = realigned_edges(pattern(first), stop=1.9e-6)
    late = early[-1] + realigned_edges(pattern(second), stop=T_SEG - early[-1], start=pattern(second)[0])
    edges = np.concatenate([early, late])
    t, v = control(0.73)
    found = measure.settling(t, v, edges, 0.0, T_SEG, WIDTH, GAP, 1e-3)
    assert found["vctrl_settled"] and not found["period_settled"]
    assert found["windows"]["dj_difference"] == pytest.approx(4 / 20, rel=0.01)


def test_vctrl_step_sets_the_settling_time():
    t, v = control(0.73)
    v = v + np.where(t < 0.8e-6, 20e-3 * np.exp(-t / 0.1e-6), 0.0)
    found = measure.settling(t, v, SETTLED_EDGES, 0.0, T_SEG, WIDTH, GAP, 1e-3, dj_floor=0.5 * PS)
    assert found["settled"]
    assert 0.2e-6 < found["settle_time"] < 0.45e-6


def test_segment_too_short_for_the_windows_fails():
    t, v = control(0.73)
    with pytest.raises(MeasureError, match="do not fit"):
        measure.settling(t, v, SETTLED_EDGES, 1.5e-6, T_SEG, WIDTH, GAP, 1e-3)


def test_vctrl_outside_the_data_fails():
    t, v = control(0.73)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.settling(t[t < 2e-6], v[t < 2e-6], SETTLED_EDGES, 0.0, T_SEG, WIDTH, GAP, 1e-3)


# count and pairing of a locked loop

REF_EDGES = 0.4e-9 + np.arange(14) / F_REF


def ring_after(lag, periods=4, count=70):
    return REF_EDGES[0] - 3 / F_OUT + lag + np.arange(count) / (periods * F_REF)


@pytest.mark.parametrize("lag", [0.0, 30 * PS, 0.8e-9 - 1 * PS, 0.8e-9 + 1 * PS, 1.6e-9 - 2 * PS])
def test_locked_ring_holds_four_periods_a_cycle_wherever_its_edges_sit(lag):
    edges = ring_after(lag)
    # realignment pattern of a few picoseconds on every fourth period
    edges = edges + np.where(np.arange(len(edges)) % 4 == 1, 6 * PS, 0.0)
    counts = measure.periods_per_cycle(REF_EDGES, edges)
    assert len(counts) >= 12
    assert np.all(counts == 4)


@pytest.mark.parametrize("periods", [3, 5])
def test_ring_at_another_multiple_is_counted(periods):
    counts = measure.periods_per_cycle(REF_EDGES, ring_after(0.2e-9, periods, 90))
    assert np.all(counts == periods)


def test_missing_and_extra_ring_edges_show_in_their_cycle():
    edges = ring_after(0.2e-9)
    missing = measure.periods_per_cycle(REF_EDGES, np.delete(edges, 25))
    assert sorted(missing.tolist()).count(3) == 1 and np.sum(missing != 4) == 1
    extra = np.sort(np.append(edges, edges[30] + 0.5 / F_OUT))
    found = measure.periods_per_cycle(REF_EDGES, extra)
    assert found.tolist().count(5) == 1 and np.sum(found != 4) == 1


def test_cycles_the_ring_edges_do_not_cover_are_left_out():
    edges = ring_after(0.2e-9)
    short = edges[(edges > REF_EDGES[3]) & (edges < REF_EDGES[9])]
    counts = measure.periods_per_cycle(REF_EDGES, short)
    assert 4 <= len(counts) <= 6 and np.all(counts == 4)


def test_period_count_of_garbled_edges_fails():
    edges = ring_after(0.2e-9)
    with pytest.raises(MeasureError):
        measure.periods_per_cycle(REF_EDGES, np.append(edges[:10], np.nan))
    with pytest.raises(MeasureError):
        measure.periods_per_cycle(REF_EDGES[:1], edges)
    with pytest.raises(MeasureError):
        measure.periods_per_cycle(REF_EDGES, edges[::-1])
    with pytest.raises(MeasureError, match="cover"):
        measure.periods_per_cycle(REF_EDGES, edges[:4])


@pytest.mark.parametrize("error", [-150 * PS, 0.0, 40 * PS])
def test_feedback_pairs_one_to_one_in_lock(error):
    pairs = measure.feedback_per_reference(REF_EDGES, REF_EDGES + error)
    assert pairs.tolist() == [1] * len(REF_EDGES)


def test_missing_and_extra_feedback_edges_show_at_their_reference_edge():
    fb = REF_EDGES + 20 * PS
    pairs = measure.feedback_per_reference(REF_EDGES, np.delete(fb, 5))
    assert pairs[5] == 0 and np.sum(pairs != 1) == 1
    pairs = measure.feedback_per_reference(REF_EDGES, np.sort(np.append(fb, fb[8] + 1e-9)))
    assert pairs[8] == 2 and np.sum(pairs != 1) == 1
    # feedback at twice the reference rate
    doubled = np.sort(np.concatenate([fb, fb + 0.5 / F_REF + 10 * PS]))
    assert np.all(measure.feedback_per_reference(REF_EDGES, doubled)[1:] == 2)


def test_feedback_pairing_drops_reference_edges_at_the_end():
    fb = REF_EDGES[:-1] + 20 * PS
    pairs = measure.feedback_per_reference(REF_EDGES, fb, t_end=REF_EDGES[-1] + 1e-9)
    assert pairs.tolist() == [1] * (len(REF_EDGES) - 1)


def test_feedback_pairing_of_garbled_edges_fails():
    with pytest.raises(MeasureError):
        measure.feedback_per_reference(REF_EDGES, [1e-9, np.inf])
    with pytest.raises(MeasureError):
        measure.feedback_per_reference(REF_EDGES, REF_EDGES[::-1])
    with pytest.raises(MeasureError):
        measure.feedback_per_reference([1e-9], REF_EDGES)
    with pytest.raises(MeasureError):
        measure.feedback_per_reference(REF_EDGES, REF_EDGES, t_end=REF_EDGES[0])


# realignment at the mux

def injected_ring(misalignments, gain=0.5, offset=-14 * PS, delay=200 * PS):
    """REFT, R7 and R0 edges of a ring whose stage delay shrinks by gain * (m - offset) in each
    injected cycle, m being R7 minus REFT there."""
    cycles = len(misalignments)
    r7 = 0.3e-9 + np.arange(4 * cycles + 3) / F_OUT
    reft = r7[np.arange(cycles) * 4 + 2] - np.asarray(misalignments)
    r0 = r7 + delay
    for k, m in enumerate(misalignments):
        r0[4 * k + 2] -= gain * (m - offset)
    return reft, r7, r0


@pytest.mark.parametrize("misalignments", [[9.4 * PS, 2.5 * PS, 4.0 * PS, 4.4 * PS],
                                           [-30 * PS, -20 * PS, -16 * PS, -15 * PS]])
def test_injection_steps_known_answer(misalignments):
    reft, r7, r0 = injected_ring(misalignments)
    found = measure.injection_steps(reft, r7, r0)
    assert found["free_delay"] == pytest.approx(200 * PS, abs=1e-3 * PS)
    assert found["misalignment"] == pytest.approx(misalignments, abs=1e-3 * PS)
    expected = [-0.5 * (m + 14 * PS) for m in misalignments]
    assert found["step"] == pytest.approx(expected, abs=1e-3 * PS)


def test_injection_step_of_a_late_ring_is_negative_and_of_an_early_ring_positive():
    late = measure.injection_steps(*injected_ring([20 * PS] * 3, offset=0.0))
    early = measure.injection_steps(*injected_ring([-20 * PS] * 3, offset=0.0))
    assert np.all(late["misalignment"] > 0) and np.all(late["step"] < 0)
    assert np.all(early["misalignment"] < 0) and np.all(early["step"] > 0)
    # a stage that pushed the ring away from the reference
    wrong = measure.injection_steps(*injected_ring([20 * PS] * 3, gain=-0.5, offset=0.0))
    assert np.all(wrong["step"] > 0)


def test_injection_steps_skip_a_cycle_whose_output_edge_is_missing():
    reft, r7, r0 = injected_ring([5 * PS] * 4)
    found = measure.injection_steps(reft, r7, np.delete(r0, 6))
    assert len(found["step"]) == 3
    assert found["free_delay"] == pytest.approx(200 * PS, abs=1e-3 * PS)


def test_injection_steps_of_garbled_edges_fail():
    reft, r7, r0 = injected_ring([5 * PS] * 4)
    with pytest.raises(MeasureError, match="quarter"):
        measure.injection_steps(reft + 0.5 / F_OUT, r7, r0)
    with pytest.raises(MeasureError):
        measure.injection_steps(reft, r7[::-1], r0)
    with pytest.raises(MeasureError):
        measure.injection_steps([], r7, r0)
    with pytest.raises(MeasureError):
        measure.injection_steps(reft, r7, np.append(r0[:-1], np.nan))
    with pytest.raises(MeasureError, match="without injection"):
        measure.injection_steps(reft[:1], r7[:3], r0[:3])


@pytest.mark.parametrize("gain, neutral", [(0.5, -14 * PS), (0.67, -4.4 * PS), (1.38, 20 * PS)])
def test_realignment_gain_known_answer(gain, neutral):
    misalignment = np.array([4.6, -1.4, -3.8, -4.6, -4.7, -4.6]) * PS
    step = -gain * (misalignment - neutral)
    found = measure.realignment_gain(misalignment, step)
    assert found["gain"] == pytest.approx(gain, abs=1e-9)
    assert found["neutral"] == pytest.approx(neutral, abs=1e-3 * PS)
    assert found["span"] == pytest.approx(9.3 * PS, abs=1e-3 * PS)


def test_realignment_gain_of_a_stage_pushing_away_is_negative():
    misalignment = np.array([9.4, 2.5, 3.1, 3.9, 4.4]) * PS
    found = measure.realignment_gain(misalignment, 0.5 * misalignment)
    assert found["gain"] == pytest.approx(-0.5, abs=1e-9)
    # swapped arguments read another gain, never the right one
    assert measure.realignment_gain(0.5 * misalignment, misalignment)["gain"] == pytest.approx(-2.0)


def test_realignment_gain_without_span_or_with_garbled_input_fails():
    with pytest.raises(MeasureError, match="span"):
        measure.realignment_gain([4.0 * PS, 4.5 * PS, 4.2 * PS], [-1 * PS, -1.2 * PS, -1.1 * PS])
    with pytest.raises(MeasureError):
        measure.realignment_gain([1 * PS, 5 * PS], [-1 * PS, -3 * PS])
    with pytest.raises(MeasureError):
        measure.realignment_gain([1 * PS, 5 * PS, np.nan], [-1 * PS, -3 * PS, -2 * PS])
    with pytest.raises(MeasureError):
        measure.realignment_gain([1 * PS, 5 * PS, 3 * PS], [-1 * PS, -3 * PS])
    with pytest.raises(MeasureError, match="follow"):
        measure.realignment_gain([1 * PS, 5 * PS, 3 * PS], [-1 * PS, -1 * PS, -1 * PS])
