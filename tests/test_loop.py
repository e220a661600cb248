import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from loop import EDGE, T_REF, BenchError  # noqa: E402
from model import FitError, provisional  # noqa: E402
from model import operating  # noqa: E402

SNAPSHOT = """* Intermediate Transient Solution
* Circuit: * trellisclock closed loop
* Recorded at simulation time: 7.0e-07
.ic v(sup) = 1.8
.ic v(vdd) = 1.8
.ic v(ref_drv) = 0
.ic v(ref_in) = 1e-9
.ic v(inj1) = 0
.ic v(rstb) = 1.8
.ic v(vctrl) = 0.7405
.ic v(x1.zero) = 0.7401
.ic v(x1.xlpf.xr1.mid) = 0.7403
.ic v(x1.r7) = 1.79
.ic v(x1.xring.xm1#dbody) = 0.2
.ic v(ph0) = 0.01
"""


@pytest.fixture
def snapshot(tmp_path):
    path = tmp_path / "run_a.ic"
    path.write_text(SNAPSHOT)
    return loop.read_snapshot(path)


def pinned(lines):
    found = {}
    for line in lines:
        node, value = line[len(".ic v("):].split(")=")
        found[node] = float(value)
    return found


# snapshot editing

def test_snapshot_reads_every_node(snapshot):
    assert snapshot["x1.r7"] == 1.79
    assert snapshot["x1.xlpf.xr1.mid"] == 0.7403
    assert len(snapshot) == 12


def test_snapshot_leaves_out_driven_and_device_nodes(snapshot):
    nodes = pinned(loop.snapshot_lines(snapshot))
    assert set(nodes) == {"ref_in", "vctrl", "x1.zero", "x1.xlpf.xr1.mid", "x1.r7", "ph0"}


def test_snapshot_takes_the_predicted_filter_state(snapshot):
    replace = loop.filter_nodes(snapshot, 0.748, 0.7475)
    nodes = pinned(loop.snapshot_lines(snapshot, replace))
    assert nodes["vctrl"] == 0.748
    assert nodes["x1.zero"] == 0.7475
    assert nodes["x1.xlpf.xr1.mid"] == pytest.approx(0.7403 + 0.0074, abs=1e-9)
    assert nodes["x1.r7"] == 1.79
    assert len([line for line in loop.snapshot_lines(snapshot, replace) if "v(vctrl)" in line]) == 1


def test_snapshot_for_a_forced_vctrl_pins_no_vctrl(snapshot):
    replace = loop.filter_nodes(snapshot, None, 0.75)
    nodes = pinned(loop.snapshot_lines(snapshot, replace, drop=("vctrl",)))
    assert "vctrl" not in nodes
    assert nodes["x1.zero"] == 0.75


def test_snapshot_without_the_ring_fails(tmp_path):
    path = tmp_path / "bad.ic"
    path.write_text(".ic v(vctrl) = 0.7\n")
    with pytest.raises(BenchError):
        loop.snapshot_lines(loop.read_snapshot(path))


def test_snapshot_without_lines_fails(tmp_path):
    path = tmp_path / "empty.ic"
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(BenchError):
        loop.read_snapshot(path)


# reference continuity

@pytest.mark.parametrize("ref_delay", [23.6216e-9, 1.0e-9, 6.3e-9])
def test_reference_continues_in_phase(ref_delay):
    cycles = 106
    split = loop.split_time(ref_delay, cycles)
    delay = loop.continued_delay(ref_delay, split)
    run_a = [ref_delay + k * T_REF for k in range(cycles + 1, cycles + 20)]
    run_b = [split + delay + m * T_REF for m in range(19)]
    assert run_b == pytest.approx(run_a, abs=1e-15)


def test_split_falls_where_the_reference_is_low_and_flat():
    ref_delay = 23.6216e-9
    split = loop.split_time(ref_delay, 50)
    rise = ref_delay + 50 * T_REF
    fall_end = rise + T_REF / 2 + EDGE
    assert fall_end < split < rise + T_REF
    assert split - fall_end == pytest.approx(rise + T_REF - split, abs=1e-15)


# net charge zero

def test_charge_zero_between_probes():
    line = [(v, -0.27e-12 * (v - 0.748)) for v in (0.7305, 0.7505)]
    assert loop.charge_zero(line) == pytest.approx(0.748, abs=1e-9)


def test_charge_zero_beyond_probes():
    line = [(v, -0.27e-12 * (v - 0.765)) for v in (0.7305, 0.7505)]
    assert loop.charge_zero(line) == pytest.approx(0.765, abs=1e-9)


def test_charge_zero_uses_the_bracketing_pair():
    points = [(0.70, 3e-15), (0.72, 1e-15), (0.74, -1e-15), (0.80, -2e-15)]
    assert loop.charge_zero(points) == pytest.approx(0.73, abs=1e-9)


def test_charge_that_rises_with_vctrl_fails():
    with pytest.raises(BenchError):
        loop.charge_zero([(0.73, -1e-15), (0.75, 1e-15)])


# model operating point

def tuned(delta_s):
    fit = provisional("tt")
    v625 = 0.7405
    points = [(v625 - 0.03, 625e6 - 330e6 * 0.03), (v625 + 0.03, 625e6 + 330e6 * 0.03)]
    return operating.measured(fit, 1, points, delta_s=delta_s), v625


def test_without_delta_beta_half_holds_vctrl_of_625_mhz():
    fit, v625 = tuned(0.0)
    assert operating.closed_form(fit, 1, 2) == pytest.approx(v625, abs=1e-9)
    point = operating.operating_point(fit, 1, 2)
    assert point["vctrl"] == pytest.approx(v625, abs=1e-5)
    assert point["v_c1"] == pytest.approx(v625, abs=1e-5)


@pytest.mark.parametrize("delta_s", [-40e-12, 25e-12])
def test_operating_point_against_closed_form(delta_s):
    fit, _ = tuned(delta_s)
    frequency = fit.f_out / (1 - 0.5 * delta_s / fit.t_ref)
    expected = 0.7405 + (frequency - 625e6) / 330e6
    assert operating.closed_form(fit, 1, 2) == pytest.approx(expected, abs=1e-9)
    point = operating.operating_point(fit, 1, 2)
    assert point["vctrl"] == pytest.approx(expected, abs=5e-5)
    assert point["v_c1"] == pytest.approx(expected, abs=5e-5)


def test_delta_from_zero_inverts_closed_form():
    fit, _ = tuned(-33e-12)
    zero = operating.closed_form(fit, 1, 2)
    assert operating.delta_from_zero(fit, 1, 2, zero) == pytest.approx(-33e-12, abs=1e-16)


def test_delta_cannot_come_from_beta_zero():
    fit, _ = tuned(0.0)
    with pytest.raises(FitError):
        operating.delta_from_zero(fit, 1, 0, 0.75)


def test_measured_tuning_needs_two_points():
    with pytest.raises(FitError):
        operating.measured(provisional("tt"), 1, [(0.74, 625e6)])


def test_step_response_starts_at_the_step():
    fit, v625 = tuned(-20e-12)
    errors = operating.step_response(fit, 1, v625, -150e-12, 40)
    assert len(errors) == 40
    assert errors[0] == pytest.approx(-150e-12, abs=1e-15)
    assert abs(errors[-1]) < abs(errors[0])


# judging windows

def test_aligned_window_holds_64_whole_periods():
    period = T_REF / 4
    pattern = [0.0, 12e-12, -5e-12, 3e-12]
    edges = [3.1e-9 + k * period + pattern[k % 4] for k in range(400)]
    edges = loop.np.array(edges)
    width = 16 * T_REF + T_REF / 8
    for t_end in (500e-9, 500.4e-9, 501.3e-9):
        end = loop.aligned_end(edges, t_end)
        assert end <= t_end
        inside = edges[(edges >= end - width) & (edges <= end)]
        assert len(inside) == 65
        earlier = edges[(edges >= end - 40 * T_REF - width) & (edges <= end - 40 * T_REF)]
        assert (inside[-1] - inside[0]) == pytest.approx(earlier[-1] - earlier[0], abs=1e-16)


def test_gap_is_whole_reference_cycles():
    assert loop.whole_cycles(1e-6) == pytest.approx(156 * T_REF)
    assert loop.whole_cycles(0.3e-6) == pytest.approx(47 * T_REF)


def beta_half_case(ramp_v_per_s):
    """Run B's judgment over 1.2 us: flat edges, VCTRL flat or on a slow ramp."""
    args = SimpleNamespace(settle_vctrl_mv=1.0, dj_floor_ps=0.5)
    t = np.linspace(0.0, 1.2e-6, 12001)
    vctrl = 0.74 + ramp_v_per_s * t
    edges = np.arange(0.0, 1.2e-6, 1.6e-9)
    width = 16 * T_REF
    failures = []
    found = loop.judge(failures, "beta 1/2", t, vctrl, edges, 0.0, 1.19e-6, width, 1.0e-6,
                       args, 0.05)
    return found, failures


def test_flat_vctrl_is_settled():
    found, failures = beta_half_case(0.0)
    assert found["settled"] and not failures


def test_slow_vctrl_ramp_under_steady_edges_is_unsettled():
    # 2 mV over the microsecond between the windows, while the period and DJ stay flat
    found, failures = beta_half_case(2e3)
    assert not found["settled"]
    assert found["period_settled"]
    assert "UNSETTLED" in failures[0]


def test_vctrl_ramp_under_the_tolerance_is_settled():
    found, failures = beta_half_case(0.5e3)
    assert found["settled"] and not failures


# fine step's shift

def test_tuning_slope_from_the_probes_nearest_625_mhz():
    points = [(0.70, 600e6), (0.74, 625.0e6), (0.77, 635.0e6)]
    assert loop.tuning_slope(points) == pytest.approx(10e6 / 0.03)
    assert loop.tuning_slope(list(reversed(points))) == pytest.approx(10e6 / 0.03)


def test_tuning_slope_without_gain_fails():
    with pytest.raises(BenchError):
        loop.tuning_slope([(0.74, 625e6), (0.77, 625e6)])


# model agreement

def test_agreement_of_identical_responses_is_zero():
    response = [-100e-12, -80e-12, -50e-12, -10e-12, 20e-12]
    assert loop.agreement(response, response) == (0.0, 0.0)


def test_agreement_is_the_largest_difference_over_the_step():
    measured = np.array([-100e-12, -80e-12, -50e-12, -10e-12, 20e-12])
    modelled = measured + np.array([0.0, 5e-12, -12e-12, 3e-12, 0.0])
    assert loop.agreement(measured, modelled) == pytest.approx((12.0, 2.0))
    assert loop.agreement(modelled, measured)[0] == pytest.approx(12.0)


def test_agreement_of_mismatched_or_garbled_responses_fails():
    with pytest.raises(BenchError):
        loop.agreement([-100e-12, -50e-12], [-100e-12])
    with pytest.raises(BenchError):
        loop.agreement([-100e-12, float("nan")], [-100e-12, -50e-12])
    with pytest.raises(BenchError):
        loop.agreement([0.0, -50e-12], [0.0, -40e-12])


# fine step's frequency shift

def test_step_shift_reads_each_step_and_fails_without_edges(monkeypatch):
    decks = []

    def run_ngspice(workdir, name, text):
        decks.append(text)
        return 1.0

    def load(workdir, name, columns, stop):
        t = np.linspace(0.0, stop, 200001)
        f = 625e6 * (1.001 if "stepshift8" in name else 1.0)
        return {"time": t, "v(ph0)": 0.9 + 0.9 * np.sin(2 * np.pi * f * t)}

    monkeypatch.setattr(loop, "run_ngspice", run_ngspice)
    monkeypatch.setattr(loop, "load", load)
    setup = dict(header="h", netlist="n", includes=[], vdd=1.8, band=1, vctrl_start=0.76,
                 lpf_nodes=[], kick_ring=False, max_step=32e-12, reset_release=None,
                 continued_delay=1.55e-9)
    found, _ = loop.step_shift(setup, "/tmp", [".ic v(x1.r7)=1.8"], 0.74, (32e-12, 7.9e-12),
                               19e-9, 3e-9)
    assert found[32e-12] == pytest.approx(625e6, rel=1e-6)
    assert found[7.9e-12] / found[32e-12] - 1 == pytest.approx(1e-3, rel=1e-3)
    assert "tran 3.2000e-11" in decks[0] and "tran 7.9000e-12" in decks[1]
    assert all("vforce vctrl 0 0.74" in text for text in decks)

    monkeypatch.setattr(loop, "load", lambda w, n, c, stop: {"time": np.linspace(0, stop, 101),
                                                            "v(ph0)": np.zeros(101)})
    with pytest.raises(BenchError):
        loop.step_shift(setup, "/tmp", [".ic v(x1.r7)=1.8"], 0.74, (32e-12,), 19e-9, 3e-9)
