import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import phases  # noqa: E402
from loop import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
T_RING = 1600 * PS
T_REF = 4 * T_RING


def planted(offsets, cycles=40, period=T_RING, start=1e-9):
    """Rising edges of eight phases that fire at the given offsets within each period."""
    base = start + np.arange(cycles) * period
    return [base + offset for offset in offsets]


EVEN = [k * 200 * PS for k in range(8)]


# arithmetic

def test_even_phases_read_zero():
    found = measure.phase_spacings(planted(EVEN), 2e-9, 16)
    assert found["period"] == pytest.approx(T_RING, abs=1e-3 * PS)
    assert found["spacings"].shape == (16, 8)
    assert np.abs(found["errors"]).max() == pytest.approx(0, abs=1e-3 * PS)


def test_late_phase_reads_its_two_pairs():
    offsets = list(EVEN)
    offsets[7] += 19 * PS
    errors = measure.phase_spacings(planted(offsets), 2e-9, 16)["errors"]
    assert errors[:, 6] == pytest.approx(np.full(16, 19 * PS), abs=1e-3 * PS)
    assert errors[:, 7] == pytest.approx(np.full(16, -19 * PS), abs=1e-3 * PS)
    assert np.abs(errors[:, :6]).max() == pytest.approx(0, abs=1e-3 * PS)


def test_early_phase_reads_the_other_order():
    offsets = list(EVEN)
    offsets[7] -= 19 * PS
    errors = measure.phase_spacings(planted(offsets), 2e-9, 16)["errors"]
    assert errors[:, 6] == pytest.approx(np.full(16, -19 * PS), abs=1e-3 * PS)
    assert errors[:, 7] == pytest.approx(np.full(16, 19 * PS), abs=1e-3 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_unequal_pairs_give_the_largest_magnitude_either_sign(sign):
    offsets = list(EVEN)
    offsets[3] += sign * 7 * PS
    offsets[4] -= sign * 12 * PS
    errors = measure.phase_spacings(planted(offsets), 2e-9, 8)["errors"]
    assert np.abs(errors).max() == pytest.approx(19 * PS, abs=1e-3 * PS)
    assert errors[0, 2] == pytest.approx(sign * 7 * PS, abs=1e-3 * PS)
    assert errors[0, 3] == pytest.approx(-sign * 19 * PS, abs=1e-3 * PS)
    assert errors[0, 4] == pytest.approx(sign * 12 * PS, abs=1e-3 * PS)


def realigned(offset, cycles=64, start=1e-9):
    """A ring `offset` fast or slow, whose PH0 edge is put back onto the reference every fourth cycle."""
    free = T_RING / (1 + offset)
    step = 4 * free - T_REF
    times = []
    for cycle in range(cycles):
        corrections = cycle // 4 + 1
        times.append(start + cycle * free - corrections * step)
    base = np.array(times)
    return [base + k * free / 8 for k in range(8)]


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_ring_off_by_three_per_mille_reads_about_19_ps(offset):
    # every fourth cycle the PH7 to PH0 spacing carries the whole step of offset times T_REF
    found = measure.phase_spacings(realigned(offset), 10e-9, 32)
    assert found["period"] == pytest.approx(T_RING, abs=1e-3 * PS)
    errors = found["errors"]
    step = offset * T_REF / (1 + offset)
    free = T_RING / (1 + offset) / 8
    assert np.abs(errors).max() == pytest.approx(abs(free + step - T_RING / 8), abs=1e-3 * PS)
    assert np.abs(errors).max() == pytest.approx(18.6 * PS, abs=0.2 * PS)
    assert np.sign(errors[np.unravel_index(np.abs(errors).argmax(), errors.shape)]) == np.sign(offset)
    assert np.count_nonzero(np.abs(errors) > 10 * PS) == 8


def test_window_starts_at_the_first_ph0_edge_after_the_start():
    edges = planted(EVEN)
    found = measure.phase_spacings(edges, edges[0][5] - 1 * PS, 4)
    assert found["spacings"].shape == (4, 8)
    late = [one.copy() for one in edges]
    late[2][4] += 30 * PS
    assert np.abs(measure.phase_spacings(late, edges[0][5] - 1 * PS, 4)["errors"]).max() < 1e-3 * PS
    assert np.abs(measure.phase_spacings(late, edges[0][4] - 1 * PS, 4)["errors"]).max() > 20 * PS


# bad input

def test_missing_edge_fails():
    edges = planted(EVEN)
    edges[3] = np.delete(edges[3], 10)
    with pytest.raises(MeasureError, match="missing or extra"):
        measure.phase_spacings(edges, 2e-9, 30)


def test_extra_edge_fails():
    edges = planted(EVEN)
    edges[5] = np.sort(np.append(edges[5], edges[5][12] + 50 * PS))
    with pytest.raises(MeasureError, match="extra"):
        measure.phase_spacings(edges, 2e-9, 30)


def test_extra_ph0_edge_fails():
    edges = planted(EVEN)
    edges[0] = np.sort(np.append(edges[0], edges[0][12] + 700 * PS))
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, 2e-9, 30)


def test_phases_out_of_order_fail():
    edges = planted(EVEN)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(MeasureError, match="missing or extra"):
        measure.phase_spacings(edges, 2e-9, 8)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_value_that_is_not_finite_fails(bad):
    edges = planted(EVEN)
    edges[4] = edges[4].copy()
    edges[4][7] = bad
    with pytest.raises(MeasureError, match="not finite"):
        measure.phase_spacings(edges, 2e-9, 8)


def test_edges_not_increasing_fail():
    edges = planted(EVEN)
    edges[6] = edges[6][::-1]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.phase_spacings(edges, 2e-9, 8)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="are needed"):
        measure.phase_spacings(planted(EVEN, cycles=10), 2e-9, 16)


@pytest.mark.parametrize("edges", ["ph0 ph1", [np.arange(5.0)], [], 3.0])
def test_garbled_lists_fail(edges):
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, 0.0, 2)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, "8"])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(MeasureError, match="cycles"):
        measure.phase_spacings(planted(EVEN), 2e-9, cycles)


# bench helpers

VDD = 1.8
T_REF_PS = 6400


def pulse_fields(line):
    return [float(field) for field in re.search(r"pulse\(([^)]*)\)", line).group(1).split()]


@pytest.mark.parametrize("high", [False, True])
@pytest.mark.parametrize("rise_ps", [0, 150, 3300, 6300])
@pytest.mark.parametrize("now_ns", [0.0, 37.3])
def test_reference_holds_its_level_until_an_edge_of_the_other_direction(high, rise_ps, now_ns):
    now = now_ns * 1e-9
    start, other, delay, edge, _, width, period = phases.reference_wave(rise_ps * PS, now, high, VDD)
    assert (start, other) == ((VDD, 0.0) if high else (0.0, VDD))
    first = delay + edge / 2
    assert now + 0.2e-9 <= first < now + 0.2e-9 + phases.T_REF
    assert width + edge == pytest.approx(period / 2)
    # rises, at the 50 % point, stay on the requested phase
    rise = first + (period / 2 if high else 0.0)
    assert (rise - rise_ps * PS) / phases.T_REF == pytest.approx(round((rise - rise_ps * PS) / phases.T_REF),
                                                                 abs=1e-9)


def test_control_source_is_a_pwl_the_run_may_alter():
    assert phases.control_source("inj1", 1, VDD).splitlines() == ["vinj1 inj1_drv 0 pwl(0 1.8)",
                                                                   "rinj1 inj1_drv inj1 1000"]
    assert "pwl(0 0)" in phases.control_source("inj0", 0, VDD)


def test_switch_wave_toggles_once_either_way():
    assert phases.switch_wave(0, 2e-9, VDD) == pytest.approx([0, 0, 2e-9, 0, 2.1e-9, VDD])
    assert phases.switch_wave(1, 2e-9, VDD) == pytest.approx([0, VDD, 2e-9, VDD, 2.1e-9, 0])


@pytest.mark.parametrize("at_least_ps", [0, 350, 3150, 3200, 3250, 5000, 9599, 9601])
def test_pause_keeps_clear_of_reference_edges(at_least_ps):
    rise = 1e-9
    stop = phases.align_stop(rise, at_least_ps * PS)
    assert stop >= at_least_ps * PS
    assert stop - at_least_ps * PS <= 0.8e-9 + 1e-15
    into = (stop - rise) % (phases.T_REF / 2)
    assert 0.4e-9 - 1e-15 <= into <= phases.T_REF / 2 - 0.4e-9 + 1e-15


def square(edges_high, stop, step=5 * PS, rise_time=40 * PS):
    """A sampled clock that is high from each rise for its width."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise, width in edges_high:
        v += np.clip((t - rise) / rise_time + 0.5, 0, 1) * np.clip((rise + width - t) / rise_time + 0.5, 0, 1)
    return t, v * VDD


def test_frequency_is_read_over_the_last_whole_reference_cycles():
    period = 1599 * PS
    rises = 0.3e-9 + np.arange(40) * period
    t, v = square([(rise, period / 2) for rise in rises], 50e-9)
    found, each = phases.frequency({"time": t, "v(ph0)": v}, VDD / 2, 49e-9, 2)
    assert found == pytest.approx(1 / period, rel=1e-7)
    assert len(each) == 2
    assert each == pytest.approx([1 / period] * 2, rel=1e-7)


def test_frequency_of_a_ring_that_slows_shows_in_its_cycles():
    periods = np.concatenate([np.full(20, 1590 * PS), np.full(20, 1610 * PS)])
    rises = 0.3e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    t, v = square([(rise, 790 * PS) for rise in rises], rises[-1] + 1e-9)
    found, each = phases.frequency({"time": t, "v(ph0)": v}, VDD / 2, rises[24] + 10 * PS, 2)
    assert 1 / each[0] == pytest.approx(1590 * PS, rel=1e-6)
    assert 1 / each[1] == pytest.approx(1610 * PS, rel=1e-6)
    assert found == pytest.approx(8 / (rises[24] - rises[16]), rel=1e-7)


def test_frequency_needs_enough_edges():
    t, v = square([(1e-9, 0.8e-9), (2.6e-9, 0.8e-9)], 4e-9)
    with pytest.raises(BenchError, match="are needed"):
        phases.frequency({"time": t, "v(ph0)": v}, VDD / 2, 4e-9, 1)


def test_window_starts_at_the_first_edge_from_its_start():
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum([1590, 1600, 1610, 1620, 1630, 1640]) * PS])
    found, first, last = phases.window_after(edges, edges[1] - 1 * PS)
    assert (first, last) == (edges[1], edges[5])
    assert found == pytest.approx(4 / ((1600 + 1610 + 1620 + 1630) * PS))
    assert phases.window_after(edges, edges[1])[1] == edges[1]
    assert phases.window_after(edges, edges[2] + 1 * PS) is None


@pytest.mark.parametrize("size", [8e6, -3e6])
def test_start_estimate_finds_the_end_of_a_decay_either_way(size):
    ratio = math.exp(-6.4 / 3.1)
    final = 625e6
    first, second = final + size, final + size * ratio
    assert phases.start_estimate(first, second, ratio) == pytest.approx(final, abs=1.0)
    # a ratio 20 % high moves the estimate by a small share of the decay
    assert abs(phases.start_estimate(first, second, 1.2 * ratio) - final) < 0.05 * abs(size)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lag_share_and_delay_invert_each_other(corner):
    tau, amplitude, _ = phases.LAG[corner]
    assert phases.lag_left(0.0, tau, amplitude) == pytest.approx(amplitude)
    assert phases.lag_left(tau, tau, amplitude) == pytest.approx(amplitude / math.e)
    assert phases.lag_left(-1e-9, tau, amplitude) == pytest.approx(amplitude)
    for share in (0.5, 0.1, 0.002):
        delay = phases.lag_delay(share, tau, amplitude)
        assert phases.lag_left(delay, tau, amplitude) == pytest.approx(share)
    assert phases.lag_delay(0.95, tau, amplitude) == 0.0
    with pytest.raises(BenchError, match="positive"):
        phases.lag_delay(0.0, tau, amplitude)


def test_slow_corner_waits_longer():
    assert (phases.lag_delay(0.01, *phases.LAG["ss_hot"][:2])
            > 2 * phases.lag_delay(0.01, *phases.LAG["tt"][:2]))


@pytest.mark.parametrize("before", [600e6, 650e6])
def test_lag_correction_recovers_the_settled_frequency(before):
    settled, share = 625e6, 0.2
    found = settled - share * (settled - before)
    assert phases.lag_corrected(found, before, share) == pytest.approx(settled, abs=1e-3)


@pytest.mark.parametrize("offset_ps", [-300, -40, 0, 53, 250])
def test_placement_reads_reft_against_the_last_select_pulse(offset_ps):
    pulses = [(3.1e-9 + k * phases.T_REF, 830 * PS) for k in range(3)]
    t, select = square(pulses, 20e-9)
    middle = pulses[-1][0] + 415 * PS
    reft_rises = [middle + offset_ps * PS - k * phases.T_REF for k in range(3)]
    _, reft = square([(rise, phases.T_REF / 2) for rise in reft_rises], 20e-9)
    data = {"time": t, f"v({phases.SELECT})": select, f"v({phases.REFT})": reft}
    offset, fall = phases.placement(data, VDD / 2)
    assert offset == pytest.approx(offset_ps * PS, abs=0.01 * PS)
    assert fall == pytest.approx(pulses[-1][0] + 830 * PS, abs=0.01 * PS)


def test_placements_read_every_pulse_after_a_time():
    pulses = [(3.1e-9 + k * phases.T_REF, 830 * PS) for k in range(3)]
    t, select = square(pulses, 20e-9)
    offsets = [90, 60, 75]
    reft_rises = [start + 415 * PS + offset * PS for (start, _), offset in zip(pulses, offsets)]
    _, reft = square([(rise, phases.T_REF / 2) for rise in reft_rises], 20e-9)
    data = {"time": t, f"v({phases.SELECT})": select, f"v({phases.REFT})": reft}
    found, windows = phases.placements(data, VDD / 2, after=pulses[1][0] - 1e-9)
    assert found == pytest.approx([60 * PS, 75 * PS], abs=0.01 * PS)
    assert len(windows) == 2


def test_placement_needs_a_select_pulse():
    t = np.arange(0.0, 10e-9, 5 * PS)
    _, reft = square([(2e-9, 3.2e-9)], 10e-9)
    data = {"time": t, f"v({phases.SELECT})": np.zeros_like(t), f"v({phases.REFT})": reft}
    with pytest.raises(BenchError, match="no whole select pulse"):
        phases.placement(data, VDD / 2)


def test_servo_steps_with_the_gain_then_with_the_secant():
    target, gain = 625e6, 300e6
    assert phases.next_volts([(0.74, 624e6)], target, gain) == pytest.approx(0.74 + 1 / 300)
    # a secant slope of 200 MHz/V is believed
    assert phases.next_volts([(0.74, 624e6), (0.744, 624.8e6)], target, gain) == pytest.approx(0.745)
    # noise that turns the slope over, or makes it ten times too steep, falls back on the gain
    assert phases.next_volts([(0.74, 624.9e6), (0.7401, 624.8e6)], target, gain) == pytest.approx(
        0.7401 + 0.2e6 / gain)
    assert phases.next_volts([(0.74, 624e6), (0.7401, 624.3e6)], target, gain) == pytest.approx(
        0.7401 + 0.7e6 / gain)


def test_deck_kicks_the_ring_with_every_control_alterable(tmp_path):
    setup = dict(header=tmp_path / "h.spice", netlist=tmp_path / "c.spice", vdd=VDD, band=5,
                 vctrl=0.7403, rise=1e-9, reset_release=2e-9)
    text = phases.deck(setup)
    assert ".ic v(x1.r0)=1.8 v(x1.r1)=0" in text
    assert "vvctrl vctrl 0 pwl(0 0.7403)" in text
    assert "vband2 band2_drv 0 pwl(0 1.8)" in text and "vband1 band1_drv 0 pwl(0 0)" in text
    assert "vinj1 inj1_drv 0 pwl(0 0)" in text and "vinj0 inj0_drv 0 pwl(0 0)" in text
    assert "vrstb rstb_drv 0 pwl(0 0 2.000000e-09 0" in text
    assert pulse_fields(text.split("vref ")[1].splitlines()[0])[2] == pytest.approx(0.95e-9)
    assert ".control" not in text and text.rstrip().endswith(".end")


# the ngspice session, on a small RC deck

RC_DECK = """* session test
vin a 0 pwl(0 1)
r1 a b 1k
c1 b 0 1p
vref ref_drv 0 pulse(0 1.8 1e-9 1e-10 1e-10 3.1e-9 6.4e-9)
rref ref_drv ref_in 50
.end
"""


@pytest.fixture
def rc_session(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(phases, "SAVE", ["v(a)", "v(b)", "v(ref_in)"])
    session = phases.Session(tmp_path, "rc", RC_DECK, 10e-12, 100e-9)
    yield session
    session.close()


def test_session_runs_on_after_an_alter(rc_session):
    rc_session.advance(5e-9)
    data = rc_session.read(["v(b)"])
    assert data["time"][-1] == pytest.approx(5e-9, abs=11e-12)
    assert data["v(b)"][-1] == pytest.approx(1.0, abs=1e-3)
    rc_session.alter("vin", "pwl", [0, 1, 5.1e-9, 1, 5.2e-9, 2])
    rc_session.advance(20e-9)
    data = rc_session.read(["v(a)", "v(b)"])
    assert data["v(a)"][-1] == pytest.approx(2.0)
    assert data["v(b)"][-1] == pytest.approx(2.0, abs=1e-3)
    assert data["v(b)"][np.searchsorted(data["time"], 4.9e-9)] == pytest.approx(1.0, abs=1e-3)


def test_session_moves_the_reference_without_a_glitch(rc_session):
    rc_session.advance(2.5e-9)
    assert rc_session.read(["v(ref_in)"])["v(ref_in)"][-1] > 0.9
    rc_session.alter("vref", "pulse", phases.reference_wave(1e-9 + 500 * PS, rc_session.now, True, VDD))
    rc_session.advance(20e-9)
    data = rc_session.read(["v(ref_in)"])
    rises = measure.crossings(data["time"], data["v(ref_in)"], 0.9)
    falls = measure.crossings(data["time"], data["v(ref_in)"], 0.9, rising=False)
    # the high level stretches once, then every edge keeps the new phase
    assert rises == pytest.approx([1.05e-9, 1.5e-9 + T_REF, 1.5e-9 + 2 * T_REF], abs=2 * PS)
    assert falls[0] == pytest.approx(1.5e-9 + T_REF / 2, abs=2 * PS)


def test_session_cpu_is_counted(rc_session):
    rc_session.advance(50e-9)
    assert rc_session.close() >= 0.0
    assert "Transient timepoints" in (rc_session.workdir / "rc.log").read_text()


def test_session_fails_on_a_missing_include(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(BenchError, match="ngspice"):
        session = phases.Session(tmp_path, "bad", "* bad\n.include /nonexistent/file.spice\n.end\n",
                                 10e-12, 100e-9)
        session.advance(1e-9)
        session.read(["v(a)"])


def test_session_refuses_to_pass_its_end(rc_session):
    with pytest.raises(BenchError, match="pass its end"):
        rc_session.advance(200e-9)


def test_every_corner_has_a_start_and_a_lag():
    assert set(phases.START) == set(phases.LAG) == {"tt", "ss_hot", "ff_cold"}
    assert set(phases.EMPHASIS) <= set(phases.LAG)
    assert phases.SLOWEST in phases.LAG
    for corner, (band, volts, gain, lead) in phases.START.items():
        assert 0 <= band <= 7 and 0.5 <= volts <= 1.2 and gain > 0 and abs(lead) < 50
        tau, amplitude, kick = phases.LAG[corner]
        assert tau <= phases.LAG[phases.SLOWEST][0] and 0 < amplitude < 1 and 0 < kick < 0.05
    for corner, (tau, amplitude) in phases.EMPHASIS.items():
        # the emphasised step leaves less lag than the plain one at every delay
        plain_tau, plain_amplitude, _ = phases.LAG[corner]
        for delay in (0.0, 3e-9, 10e-9):
            assert phases.lag_left(delay, tau, amplitude) < phases.lag_left(delay, plain_tau, plain_amplitude)
