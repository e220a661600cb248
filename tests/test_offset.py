import math
import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PLANTED_GATE = (
    "xplant_n_{out} {out} {inp} VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 "
    "pd=2.58 ps=2.58 $ planted delay\n"
    "xplant_p_{out} {out} {inp} VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 "
    "pd=4.58 ps=4.58 $ planted delay")
PERIOD = 1.6e-9
CYCLE = 4 * PERIOD
TYPES = {("r7", "rise"): 0.0, ("r3", "rise"): 0.5, ("r0", "rise"): 0.3125, ("r4", "rise"): 0.8125}


def ring(stop, steps=(), period=PERIOD, start=0.2e-9, jitter=0.0, seed=1):
    """Edges of four types; each (time, size) step delays every edge after that time."""
    rng = np.random.default_rng(seed)
    edges = {}
    for name, fraction in TYPES.items():
        times = start + (np.arange(int(stop / period) + 2) + fraction) * period
        for when, size in steps:
            times = np.where(times > when, times + size, times)
        times = times + rng.normal(0, jitter, len(times))
        edges[name] = times[times < stop]
    return edges


# phase fit

@pytest.mark.parametrize("size", [23.5 * PS, -41.0 * PS])
def test_planted_step_is_read_back_with_its_sign(size):
    edges = ring(40e-9, steps=[(15e-9, size)])
    fit = offset.phase_fit(edges, zones=[(14.5e-9, 16.5e-9)])
    assert fit["period"] == pytest.approx(PERIOD, abs=1e-6 * PS)
    assert fit["steps"] == pytest.approx([size], abs=1e-3 * PS)


def test_two_steps_with_jitter():
    edges = ring(60e-9, steps=[(15e-9, 30 * PS), (35e-9, -12 * PS)], jitter=0.5 * PS)
    fit = offset.phase_fit(edges, zones=[(14.5e-9, 16.5e-9), (34.5e-9, 36.5e-9)])
    assert fit["steps"] == pytest.approx([30 * PS, -12 * PS], abs=0.3 * PS)
    assert fit["rms"] == pytest.approx(0.5 * PS, rel=0.3)


def test_step_over_half_a_period_wraps():
    edges = ring(40e-9, steps=[(15e-9, 0.7 * PERIOD)])
    fit = offset.phase_fit(edges, zones=[(14.5e-9, 16.5e-9)])
    assert fit["steps"] == pytest.approx([-0.3 * PERIOD], abs=1e-3 * PS)


def test_settling_period_is_fitted_with_its_time_constant():
    tau = 8e-9
    edges = {}
    for name, fraction in TYPES.items():
        times, when = [], (0.2 + fraction) * 1e-9
        while when < 50e-9:
            times.append(when)
            when += PERIOD * (1 + 0.02 * math.exp(-when / tau))
        edges[name] = np.array(times)
    found, fit = offset.settling_time_constant(edges, np.geomspace(2e-9, 40e-9, 41))
    assert found == pytest.approx(tau, rel=0.1)
    assert fit["period"] == pytest.approx(PERIOD, rel=2e-4)


def test_slots_absorb_a_disturbance_repeating_every_reference_cycle():
    edges = ring(60e-9, steps=[(30e-9, 17 * PS)])
    pattern = np.array([6.0, -4.0, 5.0, -7.0]) * PS
    for name, times in edges.items():
        edges[name] = times + pattern[np.arange(len(times)) % 4]
    zones = [(29.5e-9, 31.5e-9)]
    plain = offset.phase_fit(edges, zones=zones)
    fit = offset.phase_fit(edges, zones=zones, slots=4)
    assert fit["steps"] == pytest.approx([17 * PS], abs=1e-3 * PS)
    assert fit["rms"] < 1e-3 * PS < plain["rms"]
    when = fit["predict"](("r7", "rise"), 1, 0.2e-9 + 22 * PERIOD)
    assert when == pytest.approx(0.2e-9 + 22 * PERIOD + 17 * PS + pattern[22 % 4], abs=1e-3 * PS)


def test_slots_need_one_segment_longer_than_the_slots():
    # every segment one reference cycle long: the period and the steps cannot be told apart
    when = [0.2e-9 + (4 * k + 1.9) * PERIOD for k in range(7)]
    edges = ring(0.2e-9 + 29.5 * PERIOD, steps=[(t, 10 * PS) for t in when])
    zones = [(t - 0.3 * PERIOD, t + 1.3 * PERIOD) for t in when]
    with pytest.raises(MeasureError, match="singular"):
        offset.phase_fit(edges, zones=zones, slots=4)
    edges = ring(0.2e-9 + 29.5 * PERIOD, steps=[(t, 10 * PS) for t in when[1:]])
    assert offset.phase_fit(edges, zones=zones[1:], slots=4)["steps"] == pytest.approx(
        [10 * PS] * 6, abs=1e-3 * PS)


def test_predict_gives_the_free_running_edge_of_a_segment():
    edges = ring(40e-9, steps=[(15e-9, 20 * PS)])
    fit = offset.phase_fit(edges, zones=[(14.5e-9, 16.5e-9)])
    before = fit["predict"](("r7", "rise"), 0, 0.2e-9 + 15 * PERIOD)
    after = fit["predict"](("r7", "rise"), 1, 0.2e-9 + 15 * PERIOD)
    assert after - before == pytest.approx(20 * PS, abs=1e-3 * PS)
    assert before == pytest.approx(0.2e-9 + 15 * PERIOD, abs=1e-3 * PS)


def test_edges_inside_a_zone_are_not_used():
    edges = ring(40e-9, steps=[(15e-9, 20 * PS)])
    edges[("r7", "rise")] = np.sort(np.append(edges[("r7", "rise")], 15.3e-9))
    fit = offset.phase_fit(edges, zones=[(14.5e-9, 16.5e-9)])
    assert fit["steps"] == pytest.approx([20 * PS], abs=1e-3 * PS)


@pytest.mark.parametrize("edges, zones, message", [
    ({}, [], "at least one edge type"),
    ({("r7", "rise"): [1e-9, np.nan, 3e-9]}, [], "not finite"),
    ({("r7", "rise"): ["a", "b"]}, [], "not numeric"),
    ({("r7", "rise"): [3e-9, 1e-9, 5e-9]}, [], "not strictly increasing"),
    ({("r7", "rise"): [1e-9, 2.6e-9, 4.2e-9]}, [(5e-9, 4e-9)], "not before its stop"),
    ({("r7", "rise"): [1e-9, 2.6e-9, 4.2e-9]}, [(0.5e-9, 5e-9)], "no edge lies outside"),
    ({("r7", "rise"): [1e-9, 2.6e-9, 4.2e-9]}, [(3e-9, 5e-9)], "segment 1 holds 0"),
    ({("r7", "rise"): [1e-9, 2.6e-9, 4.2e-9, 5e-9, 6.6e-9]}, [], "not one a period"),
])
def test_garbled_edges_raise(edges, zones, message):
    with pytest.raises(MeasureError, match=message):
        offset.phase_fit(edges, zones=zones)


def test_waveform_that_does_not_move_as_a_whole_raises():
    edges = ring(40e-9)
    edges[("r3", "rise")] = np.where(edges[("r3", "rise")] > 20e-9,
                                     edges[("r3", "rise")] + 0.4 * PERIOD, edges[("r3", "rise")])
    with pytest.raises(MeasureError, match="did not move as a whole"):
        offset.phase_fit(edges)


# detector null

def test_pump_null_of_a_line():
    delays = np.array([-40, -20, 0, 20]) * PS + 5 * PS
    charges = -40e-6 * (delays - 12 * PS)
    null = offset.pump_null(delays, charges)
    assert null["null"] == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert null["slope"] == pytest.approx(-40e-6, rel=1e-9)


@pytest.mark.parametrize("delays, charges, message", [
    ([0.0], [1e-15], "at least 2"),
    ([0.0, 1e-12, 2e-12], [1e-15, 2e-15, 3e-15], "rises with the reference delay"),
    ([0.0, 0.0, 0.0], [1e-15, 2e-15, 3e-15], "do not spread"),
    ([0.0, 1e-12, math.nan], [1e-15, 2e-15, 3e-15], "not finite"),
    ([0.0, 1e-12], [1e-15], "equal-length"),
])
def test_pump_null_refuses_bad_points(delays, charges, message):
    with pytest.raises(MeasureError, match=message):
        offset.pump_null(delays, charges)


def test_bracketed_null_follows_a_bent_pump():
    delays = np.array([-30.0, 25.0, -5.0]) * PS
    charges = np.where(delays < 0, -20e-6 * delays, -80e-6 * delays) + 0.1e-15
    found = offset.bracketed_null(delays, charges)
    assert found == pytest.approx((-5.0 + 0.2 * 30 / 2.1) * PS, abs=1e-3 * PS)
    true_null = 0.1e-15 / 80e-6
    assert abs(found - true_null) < abs(offset.pump_null(delays, charges)["null"] - true_null)
    with pytest.raises(MeasureError, match="bracket"):
        offset.bracketed_null(delays[:1].tolist() + [-10 * PS], [0.5e-15, 0.2e-15])


@pytest.mark.parametrize("gain, offset_ps", [(0.93, 21.0), (0.93, -27.0), (0.48, 8.0)])
def test_planted_gain_and_offset_are_read_back(gain, offset_ps):
    a = 30 * PS
    misalignments = np.array([1.5 * PS, -a - 2 * PS, a + 3 * PS])
    steps = gain * (misalignments + offset_ps * PS)
    found = offset.injection_gain(misalignments[1:], steps[1:])
    assert found == pytest.approx(gain, rel=1e-9)
    delta = offset.offset_from_step(steps[0], misalignments[0], found)
    assert delta == pytest.approx(offset_ps * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("gain, offset_ps", [(1.48, 17.0), (0.29, -33.0)])
def test_injection_response_of_points_on_both_sides(gain, offset_ps):
    misalignments = np.array([-22.0, 7.0, 31.0]) * PS
    steps = gain * (misalignments + offset_ps * PS)
    found_gain, found_offset = offset.injection_response(misalignments, steps)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_offset == pytest.approx(offset_ps * PS, abs=1e-6 * PS)


def test_offset_sign_follows_the_reference():
    # the reference later than the ring's edge delays the ring
    assert offset.offset_from_step(10 * PS, 0.0, 1.0) > 0
    assert offset.offset_from_step(-10 * PS, 0.0, 1.0) < 0


@pytest.mark.parametrize("misalignments, steps, message", [
    ([1e-12], [1e-12], "at least 2"),
    ([1e-12, 2e-12], [1e-12, 2e-12], "under 5.00 ps"),
    ([0.0, 30e-12], [0.0, math.inf], "not finite"),
    ([0.0, 30e-12, 1e-12], [0.0, 1e-12], "equal-length"),
])
def test_injection_gain_refuses_bad_points(misalignments, steps, message):
    with pytest.raises(MeasureError, match=message):
        offset.injection_gain(misalignments, steps)


def test_bend_of_three_points_is_the_middle_above_the_chord():
    # a step that rises 2 ps above its chord at the middle, with the points in any order
    misalignments = np.array([-16.0, 11.0, 57.0]) * PS
    steps = 1.4 * misalignments - 20 * PS
    steps[1] += 2.0 * PS
    assert offset.response_bend(misalignments, steps) == pytest.approx(2.0 * PS, abs=1e-6 * PS)
    order = [2, 0, 1]
    assert offset.response_bend(misalignments[order], steps[order]) == pytest.approx(2.0 * PS,
                                                                                     abs=1e-6 * PS)
    steps[1] -= 5.0 * PS
    assert offset.response_bend(misalignments, steps) == pytest.approx(-3.0 * PS, abs=1e-6 * PS)


def test_bend_of_four_points_takes_the_one_nearest_the_middle():
    misalignments = np.array([20.0, -20.0, 15.0, 1.0]) * PS
    steps = 1.4 * misalignments
    steps[3] += 1.5 * PS
    steps[2] -= 4.0 * PS
    assert offset.response_bend(misalignments, steps) == pytest.approx(1.5 * PS, abs=1e-6 * PS)
    steps[[2, 3]] = steps[[3, 2]]
    misalignments[[2, 3]] = misalignments[[3, 2]]
    assert offset.response_bend(misalignments, steps) == pytest.approx(1.5 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("misalignments, steps, message", [
    ([-20e-12, 20e-12], [0.0, 1e-12], "at least 3"),
    ([-20e-12, 0.0, 20e-12], [0.0, math.nan, 1e-12], "not finite"),
    ([-20e-12, 0.0, 20e-12], [0.0, 1e-12], "equal-length"),
    ([-20e-12, -20e-12, 20e-12], [0.0, 1e-12, 2e-12], "strictly between"),
])
def test_bend_refuses_bad_points(misalignments, steps, message):
    with pytest.raises(MeasureError, match=message):
        offset.response_bend(misalignments, steps)


def test_offset_refuses_a_vanishing_gain():
    with pytest.raises(MeasureError, match="under 0.05"):
        offset.offset_from_step(10 * PS, 0.0, 0.01)
    with pytest.raises(MeasureError, match="not a number"):
        offset.offset_from_step("garbled", 0.0, 1.0)


def test_window_margins_of_a_planted_window():
    reft = [10.00e-9 + 4 * PS]
    r7 = [8.4e-9, 10.00e-9]
    r7_falls = [9.2e-9, 10.80e-9]
    r3 = [9.2e-9 + 2 * PS, 10.80e-9 + 3 * PS]
    margins = offset.window_margins(9.85e-9, 10.65e-9, reft, r7, r7_falls, r3)
    assert margins["rise"] == pytest.approx(150 * PS, abs=1e-6 * PS)
    assert margins["fall"] == pytest.approx(150 * PS, abs=1e-6 * PS)
    late = offset.window_margins(9.85e-9, 10.95e-9, reft, r7, r7_falls, r3)
    assert late["fall"] == pytest.approx(-150 * PS, abs=1e-6 * PS)


def test_window_margins_refuse_missing_edges():
    with pytest.raises(MeasureError, match="no feedback falling edge"):
        offset.window_margins(9.85e-9, 10.65e-9, [10e-9], [10e-9], [9e-9], [11e-9])
    with pytest.raises(MeasureError, match="at least 1"):
        offset.window_margins(9.85e-9, 10.65e-9, [], [10e-9], [11e-9], [11e-9])


def test_reference_in_window_of_every_quarter():
    quarters = [(9.63e-9, 10.50e-9), (9.65e-9, 10.52e-9)]
    assert offset.reference_in_window(quarters, [3.6e-9, 10.02e-9, 16.4e-9])
    # past the window's closing, as when the detector's null sits half a ring period late
    assert not offset.reference_in_window(quarters, [4.4e-9, 10.84e-9, 17.2e-9])
    # inside one quarter's window but not the other's
    assert not offset.reference_in_window([(9.63e-9, 10.50e-9), (9.63e-9, 10.30e-9)], [10.4e-9])


@pytest.mark.parametrize("quarters, reference, message", [
    ([], [10e-9], "no select window"),
    ([(10.5e-9, 9.6e-9)], [10e-9], "falls before it rises"),
    ([(9.6e-9, math.nan)], [10e-9], "not a number|not finite"),
    ([(9.6e-9, 10.5e-9)], [], "at least 1"),
])
def test_reference_in_window_refuses_garbled_windows(quarters, reference, message):
    with pytest.raises(MeasureError, match=message):
        offset.reference_in_window(quarters, reference)


# feedback edge and its cycles

def divider_edges(lag, on_fall, cycles=6, start=1.0e-9, high=0.76e-9):
    """R7 rises and falls, and one FB rise every fourth ring cycle after the chosen edge."""
    rises = start + np.arange(4 * cycles) * PERIOD
    falls = rises + high
    passed = (falls if on_fall else rises)[::4]
    return rises, falls, passed + lag


@pytest.mark.parametrize("lag, on_fall, kind", [(300 * PS, False, "rise"),
                                                (384 * PS, True, "fall"),
                                                (950 * PS, False, "fall")])
def test_feedback_edge_names_the_latest_edge_before_fb(lag, on_fall, kind):
    rises, falls, feedback = divider_edges(lag, on_fall)
    found, found_lag = offset.feedback_edge(feedback, rises, falls)
    assert found == kind
    expected = lag if kind == ("fall" if on_fall else "rise") else lag - 0.76e-9
    assert found_lag == pytest.approx(expected, abs=1e-6 * PS)


def test_feedback_edge_skips_fb_before_the_first_edges():
    rises, falls, feedback = divider_edges(300 * PS, False)
    found = offset.feedback_edge(np.concatenate([[0.5e-9], feedback]), rises, falls)
    assert found == ("rise", pytest.approx(300 * PS, abs=1e-6 * PS))


def test_feedback_edge_refuses_mixed_or_missing_edges():
    rises, falls, feedback = divider_edges(300 * PS, False)
    mixed = np.sort(np.concatenate([feedback[:-1], [falls[-4] + 300 * PS]]))
    with pytest.raises(MeasureError, match="both directions"):
        offset.feedback_edge(mixed, rises, falls)
    with pytest.raises(MeasureError, match="3 are needed"):
        offset.feedback_edge(feedback[:2], rises, falls)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        offset.feedback_edge(feedback[::-1], rises, falls)
    with pytest.raises(MeasureError, match="at least 1"):
        offset.feedback_edge(feedback, [], falls)


def test_unfollowed_edges_of_a_divider_that_skips_a_cycle():
    rises, falls, feedback = divider_edges(384 * PS, True)
    planned = falls[::4]
    assert offset.unfollowed_edges(planned, feedback, 384 * PS, PERIOD / 4, CYCLE / 4) == []
    skipped = np.delete(feedback, 2)
    assert offset.unfollowed_edges(planned, skipped, 384 * PS, PERIOD / 4, CYCLE / 4) == [
        pytest.approx(planned[2])]
    # the divider passing the next ring cycle's edge
    late = feedback + np.where(np.arange(len(feedback)) == 3, PERIOD, 0.0)
    assert offset.unfollowed_edges(planned, late, 384 * PS, PERIOD / 4, CYCLE / 4) == [
        pytest.approx(planned[3])]
    assert offset.unfollowed_edges(planned, [], 384 * PS, PERIOD / 4, CYCLE / 4) == [
        pytest.approx(when) for when in planned]
    with pytest.raises(MeasureError, match="not finite"):
        offset.unfollowed_edges(planned, feedback, math.nan, PERIOD / 4, CYCLE / 4)


# binary raw files

def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    raw_file(path, ["time", "v(x1.r7)", "v(x1.fb)"], [(0.0, 0.1, 0.2), (1e-9, 1.7, 0.05)])
    assert offset.last_point(path) == {"time": 1e-9, "v(x1.r7)": 1.7, "v(x1.fb)": 0.05}


def test_truncated_or_foreign_raw_files_raise(tmp_path):
    path = tmp_path / "short.raw"
    raw_file(path, ["time", "v(a)"], [(0.0, 0.1)], points=3)
    with pytest.raises(MeasureError, match="truncated"):
        offset.last_point(path)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        offset.last_point(text)
    with pytest.raises(MeasureError, match="cannot read"):
        offset.last_point(tmp_path / "missing.raw")


# known answer on transistors: a planted delay in the detector's reference tap

def bench_figures(tmp_path, name, netlist_dir):
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "pfdcp.py"), "--corner", "tt",
                           "--netlist-dir", str(netlist_dir), "--dir", str(tmp_path / name)],
                          capture_output=True, text=True, cwd=ROOT)
    (tmp_path / f"{name}.log").write_text(proc.stdout + proc.stderr)
    figures = {}
    for line in proc.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            figures[key.strip()] = float(value)
    assert "static_phase_error_ps" in figures, proc.stderr[-2000:]
    return figures


@pytest.mark.skipif(not os.environ.get("PFDCP_KNOWN_ANSWER"),
                    reason="two transistor runs of the offset bench; set PFDCP_KNOWN_ANSWER=1")
def test_planted_reference_tap_delay_moves_the_offset_by_minus_itself(tmp_path):
    plain = tmp_path / "plain"
    planted = tmp_path / "planted"
    for folder in (plain, planted):
        folder.mkdir()
        for path in (ROOT / "netlist").glob("*.spice"):
            (folder / path.name).write_text(path.read_text())
    # two inverters like the tap's own, so the detector sees an edge of the same shape
    core = (planted / "trellis_core.spice").read_text()
    lines = core.splitlines()
    taps = [k for k, line in enumerate(lines) if line.lower().startswith("xrefbuf ")]
    assert len(taps) == 1 and " REF_PFD " in lines[taps[0]]
    lines[taps[0]] = lines[taps[0]].replace(" REF_PFD ", " REF_PFD_EARLY ")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends trellis_core")]
    assert len(ends) == 1
    lines[ends[0]:ends[0]] = [PLANTED_GATE.format(out="REF_PFD_MID", inp="REF_PFD_EARLY"),
                              "cplant REF_PFD_MID VSS 10f",
                              PLANTED_GATE.format(out="REF_PFD", inp="REF_PFD_MID")]
    (planted / "trellis_core.spice").write_text("\n".join(lines) + "\n")

    before = bench_figures(tmp_path, "run_plain", plain)
    after = bench_figures(tmp_path, "run_planted", planted)
    delay = (after["ref_tap_delay_ps"] - before["ref_tap_delay_ps"]) * PS
    moved = {name: (after[name] - before[name]) * PS
             for name in ("static_phase_error_ps", "null_after_r7_ps", "reft_minus_r7_ps")}
    print(f"planted delay {delay / PS:.2f} ps, moved " +
          ", ".join(f"{name} {value / PS:.2f} ps" for name, value in moved.items()))
    assert delay > 10 * PS
    assert moved["null_after_r7_ps"] == pytest.approx(-delay, rel=0.1)
    assert moved["static_phase_error_ps"] == pytest.approx(-delay, rel=0.1)
    assert moved["reft_minus_r7_ps"] == pytest.approx(-delay, rel=0.1)
