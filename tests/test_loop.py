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
    args = SimpleNamespace(settle_vctrl_mv=1.0, dj_floor_ps=0.5, period_tol=1e-4)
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


# run A's judgement with a shorter gap

def beta0_case(vctrl_ramp, period_ramp, gap_cycles):
    """Run A's judgement over 0.6 us, VCTRL and the period on ramps (per second), bounds scaled
    to the gap."""
    args = SimpleNamespace(settle_vctrl_mv=1.0, dj_floor_ps=0.5, period_tol=1e-4)
    t = np.linspace(0.0, 0.6e-6, 6001)
    vctrl = 0.74 + vctrl_ramp * t
    edges = [0.0]
    while edges[-1] < 0.6e-6:
        edges.append(edges[-1] + 1.6e-9 * (1 + period_ramp * edges[-1]))
    width = 16 * T_REF + T_REF / 8
    gap = gap_cycles * T_REF
    scale = gap / loop.whole_cycles(0.3e-6)
    failures = []
    found = loop.judge(failures, "beta 0", t, vctrl, np.array(edges), 0.0, 0.59e-6, width, gap,
                       args, float("inf"), vctrl_tol=1e-3 * scale, period_tol=1e-4 * scale)
    return found, failures


@pytest.mark.parametrize("gap_cycles", [47, 23])
def test_run_a_vctrl_bound_keeps_its_drift_a_microsecond(gap_cycles):
    # 1 mV over two 16-cycle windows at the 47-cycle gap, 0.49 mV over one at 23 cycles
    found, failures = beta0_case(4.5e3, 0.0, gap_cycles)
    assert found["settled"] and not failures
    found, failures = beta0_case(5.0e3, 0.0, gap_cycles)
    assert not found["settled"] and found["period_settled"]
    assert "UNSETTLED" in failures[0]


@pytest.mark.parametrize("gap_cycles", [47, 23])
def test_run_a_period_bound_keeps_its_drift_a_microsecond(gap_cycles):
    # 1e-4 over 47 reference cycles is 3.3e-4 a microsecond
    found, failures = beta0_case(0.0, 3.0e2, gap_cycles)
    assert found["settled"] and not failures
    found, failures = beta0_case(0.0, 3.7e2, gap_cycles)
    assert not found["settled"] and found["vctrl_settled"]
    assert "UNSETTLED" in failures[0]


# start of run A from the tuning probes

def probe(vctrl, first_fb, refbuf_delay, ring_edges=38, frequency=625e6):
    return dict(vctrl=vctrl, frequency=frequency, first_fb=first_fb, ring_edges=ring_edges,
                refbuf_delay=refbuf_delay)


def test_start_interpolates_the_first_fb_edge_and_the_reference_delay():
    probes = [probe(0.74, 24.05e-9, 830e-12), probe(0.77, 23.75e-9, 824e-12)]
    first_fb, refbuf_delay, ref_delay = loop.start_from_probes(probes, 0.75, 150e-12)
    assert first_fb == pytest.approx(23.95e-9, abs=1e-15)
    assert refbuf_delay == pytest.approx(828e-12, abs=1e-16)
    assert ref_delay == pytest.approx(23.95e-9 + 150e-12 - 828e-12, abs=1e-15)
    assert loop.start_from_probes(probes[::-1], 0.75, 150e-12) == pytest.approx(
        (first_fb, refbuf_delay, ref_delay), abs=1e-16)


def test_start_takes_the_two_probes_nearest_the_preset():
    probes = [probe(0.70, 25.0e-9, 800e-12), probe(0.74, 24.05e-9, 830e-12),
              probe(0.77, 23.75e-9, 824e-12)]
    first_fb, _, _ = loop.start_from_probes(probes, 0.76, 150e-12)
    assert first_fb == pytest.approx(23.85e-9, abs=1e-15)


def test_start_from_probes_whose_divider_began_on_other_edges_is_refused():
    probes = [probe(0.74, 24.05e-9, 830e-12, ring_edges=38),
              probe(0.77, 22.2e-9, 824e-12, ring_edges=37)]
    assert loop.start_from_probes(probes, 0.75, 150e-12) is None
    with pytest.raises(BenchError):
        loop.start_from_probes(probes[:1], 0.75, 150e-12)


def test_tuning_probe_reads_frequency_first_fb_and_reference_delay(monkeypatch):
    decks = []
    f_ring = 630e6

    def run_ngspice(workdir, name, text):
        decks.append(text)
        return 2.0

    def load(workdir, name, columns, stop):
        t = np.arange(0.0, stop, 2e-12)
        ph0 = 0.9 + 0.9 * np.sin(2 * np.pi * f_ring * t)
        fb = np.where((t > 23.9e-9) & (np.mod(t - 23.9e-9, 4 / f_ring) < 2 / f_ring), 1.8, 0.0)
        ref = np.where(t > 36.8e-9 + 0.83e-9, 1.8, 0.0)
        vctrl = np.where(t < 36.8e-9, 0.76, 0.70)
        return {"time": t, "v(ph0)": ph0, "v(x1.fb)": fb, "v(x1.ref_pfd)": ref, "v(vctrl)": vctrl}

    monkeypatch.setattr(loop, "run_ngspice", run_ngspice)
    monkeypatch.setattr(loop, "load", load)
    setup = dict(header="h", netlist="n", includes=[], vdd=1.8, band=1, vctrl_start=0.74,
                 lpf_nodes=[], kick_ring=True, max_step=32e-12, reset_release=20e-9)
    found, cpu = loop.tuning_probe(setup, "/tmp", "tune0", 0.76, 20e-9, 8)
    assert found["frequency"] == pytest.approx(f_ring, rel=1e-5)
    assert found["first_fb"] == pytest.approx(23.9e-9, abs=3e-12)
    probe_ref = 20e-9 + 10 / 625e6
    assert found["refbuf_delay"] == pytest.approx(36.8e-9 + 0.83e-9 - probe_ref, abs=3e-12)
    assert found["ring_edges"] == int(np.sum(np.arange(1, 40) / f_ring < 23.9e-9))
    assert ".ic v(vctrl)=0.76" in decks[0] and "vforce" not in decks[0]
    assert f"pulse(0 1.8 {probe_ref:.6e}" in decks[0]


def test_tuning_probe_whose_vctrl_moved_fails(monkeypatch):
    def load(workdir, name, columns, stop):
        t = np.arange(0.0, stop, 2e-12)
        return {"time": t, "v(ph0)": 0.9 + 0.9 * np.sin(2 * np.pi * 630e6 * t),
                "v(x1.fb)": np.where(t > 23.9e-9, 1.8, 0.0),
                "v(x1.ref_pfd)": np.where(t > 37.5e-9, 1.8, 0.0), "v(vctrl)": 0.76 - 5e4 * t}

    monkeypatch.setattr(loop, "run_ngspice", lambda workdir, name, text: 2.0)
    monkeypatch.setattr(loop, "load", load)
    setup = dict(header="h", netlist="n", includes=[], vdd=1.8, band=1, vctrl_start=0.74,
                 lpf_nodes=[], kick_ring=True, max_step=32e-12, reset_release=20e-9)
    with pytest.raises(BenchError, match="VCTRL moved"):
        loop.tuning_probe(setup, "/tmp", "tune0", 0.76, 20e-9, 8)


# charge probes

def fit_tt():
    fit = provisional("tt")
    points = [(0.74, 624.9e6), (0.77, 633.3e6)]
    return operating.measured(fit, 1, points)


def test_charge_slope_from_pump_gain_and_realignment():
    fit = fit_tt()
    gain = (633.3e6 - 624.9e6) / 0.03
    bare = -40e-6 * 4 * gain / (0.5 * fit.frequency(0.7396, 1) ** 2)
    expected = bare / (1 + abs(bare) * fit.r1 * 156.25e6)
    assert loop.charge_slope(fit, 1, 0.7396) == pytest.approx(expected, rel=1e-9)
    # about -0.17 fC a cycle per mV at tt, where the probes of the baseline bench read -0.15 to -0.22
    assert -0.19e-12 < loop.charge_slope(fit, 1, 0.7396) * 1e-3 / 1e-3 < -0.15e-12


def charge_case(monkeypatch, tmp_path, charge_of):
    placed = []

    def pump_charge(setup, workdir, name, ic_lines, vctrl, settle_cycles, cycles):
        placed.append(vctrl)
        return charge_of(vctrl), -1e-12, 3.0

    monkeypatch.setattr(loop, "pump_charge", pump_charge)
    args = SimpleNamespace(charge_probes=4, charge_settle_cycles=8, charge_cycles=8,
                           charge_tol_fc=0.1)
    setup = dict(continued_delay=1.55e-9)
    path = tmp_path / "run_a.ic"
    path.write_text(SNAPSHOT)
    runs = loop.Runs()
    charges = loop.charge_search(args, setup, tmp_path, loop.read_snapshot(path),
                                 loop.charge_slope(fit_tt(), 1, 0.7396), 0.7396, runs)
    return charges, placed, runs


def test_charge_search_ends_at_its_second_probe_near_the_zero(monkeypatch, tmp_path):
    slope = loop.charge_slope(fit_tt(), 1, 0.7396)
    charges, placed, runs = charge_case(monkeypatch, tmp_path, lambda v: slope * (v - 0.7377))
    assert len(charges) == 2
    assert placed[0] == 0.7396
    assert placed[1] == pytest.approx(0.7377, abs=1e-7)
    assert loop.charge_zero(charges) == pytest.approx(0.7377, abs=1e-7)
    assert runs.cpu["charge"] == 6.0
    assert runs.simulated["charge"] == pytest.approx(32 * T_REF)


def test_charge_search_takes_the_secant_when_the_second_probe_misses(monkeypatch, tmp_path):
    # the charge bends: 0.22 fC/mV below the zero, 0.12 above
    def bent(v):
        x = (v - 0.7350) * 1e3
        return -1e-15 * (0.22 * x if x < 0 else 0.12 * x)

    charges, placed, _ = charge_case(monkeypatch, tmp_path, bent)
    assert len(charges) >= 3
    assert abs(charges[-1][1]) < 0.1e-15
    assert all(abs(q) >= 0.1e-15 for _, q in charges[1:-1])
    assert placed[2] == pytest.approx(loop.charge_zero(charges[:2]), abs=1e-9)


def test_charge_search_moves_off_a_first_probe_at_the_zero(monkeypatch, tmp_path):
    charges, placed, _ = charge_case(monkeypatch, tmp_path, lambda v: -0.18e-12 * (v - 0.7396))
    assert len(charges) == 2
    assert abs(placed[1] - placed[0]) == pytest.approx(loop.CHARGE_MOVE_LEAST_V, abs=1e-9)
    assert loop.charge_zero(charges) == pytest.approx(0.7396, abs=1e-9)


def test_charge_line_zero_through_every_probe():
    points = [(0.7000, 0.38e-15), (0.7010, 0.0), (0.7020, -0.38e-15)]
    assert loop.charge_line_zero(points) == pytest.approx(0.7010, abs=1e-9)
    assert loop.charge_line_zero(points[::-1]) == pytest.approx(0.7010, abs=1e-9)


def test_wandering_charge_falls_back_to_the_line():
    # the ff_cold probes of a first run: the two near the zero read the same charge
    points = [(0.69743, 0.6726e-15), (0.69920, -0.3058e-15), (0.70000, -0.3048e-15)]
    with pytest.raises(BenchError):
        loop.charge_zero(points)
    zero, source = loop.charge_estimate(points)
    assert source == "line"
    assert 0.6985 < zero < 0.6992
    zero, source = loop.charge_estimate(points[:2])
    assert source == "secant" and zero == pytest.approx(loop.charge_zero(points[:2]), abs=1e-12)


def test_scattered_charge_falls_back_to_the_fit_slope():
    # probes closer than their scatter: the line through them rises, the fit's slope does not
    points = [(0.6990, -0.10e-15), (0.6995, 0.05e-15), (0.7000, 0.02e-15)]
    with pytest.raises(BenchError):
        loop.charge_estimate(points)
    slope = -0.3e-12
    zero, source = loop.charge_estimate(points, slope)
    assert source == "slope"
    expected = sum(v - q / slope for v, q in points) / 3
    assert zero == pytest.approx(expected, abs=1e-12)
    with pytest.raises(BenchError):
        loop.charge_estimate(points, 0.3e-12)


def test_charge_line_that_rises_or_has_no_span_fails():
    with pytest.raises(BenchError):
        loop.charge_line_zero([(0.70, -0.3e-15), (0.71, 0.2e-15), (0.72, 0.5e-15)])
    with pytest.raises(BenchError):
        loop.charge_line_zero([(0.70, -0.3e-15), (0.70, 0.2e-15)])
    with pytest.raises(BenchError):
        loop.charge_line_zero([(0.70, -0.3e-15)])


# fine run judgement on synthetic edges

def edge_wave(t, rises, period, vdd=1.8, edge=20e-12):
    """Logic wave with its rising edges at `rises` and falling edges half a period later."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - period / 2) / edge + 0.5, 0, 1)
        v += up - down
    return vdd * np.clip(v, 0, 1)


def fine_case(monkeypatch, tmp_path, step_gain=-0.5, missing_ring_edge=False, error_growth=0.0,
              neutral=-14e-12):
    ring = T_REF / 4
    t0 = 2e-9

    def load(workdir, name, columns, stop):
        t = np.arange(0.0, stop, 2e-12)
        cycles = int(stop / T_REF) + 2
        ref = t0 + np.arange(cycles) * T_REF
        errors = -2e-12 - error_growth * np.arange(cycles) ** 2
        fb = ref + errors
        r7 = t0 - 2 * ring + np.arange(4 * cycles + 4) * ring
        injected = np.arange(2, len(r7), 4)
        misalignment = 2e-12 + 2e-12 * (np.arange(len(injected)) % 3)
        reft = r7[injected] - misalignment
        r0 = r7 + 200e-12
        r0[injected] += step_gain * (misalignment - neutral)
        ph0 = r0 + 150e-12
        if missing_ring_edge:
            ph0 = np.delete(ph0, 17)
        return {"time": t, "v(x1.ref_pfd)": edge_wave(t, ref, T_REF),
                "v(x1.fb)": edge_wave(t, fb, T_REF), "v(ph0)": edge_wave(t, ph0, ring),
                "v(x1.r0)": edge_wave(t, r0, ring), "v(x1.r7)": edge_wave(t, r7, ring),
                "v(x1.reft)": edge_wave(t, reft, T_REF), "v(vctrl)": np.full_like(t, 0.7344),
                "i(vvdd)": np.full_like(t, 2.4e-3)}

    decks = []
    monkeypatch.setattr(loop, "run_ngspice", lambda workdir, name, text: decks.append(text) or 4.0)
    monkeypatch.setattr(loop, "load", load)
    args = SimpleNamespace(fine_lead_cycles=2, fine_window_cycles=8, fine_cycles=10,
                           window_step_ps=7.9, dj_floor_ps=0.5)
    setup = dict(header="h", netlist="n", includes=[], vdd=1.8, band=1, vctrl_start=0.74,
                 lpf_nodes=[], kick_ring=True, max_step=32e-12, reset_release=20e-9)
    path = tmp_path / "run_a.ic"
    path.write_text(SNAPSHOT)
    runs, figures, failures = loop.Runs(), {}, []
    locks = loop.fine_run(args, setup, tmp_path, loop.read_snapshot(path), 1.55e-9,
                          dict(vctrl=0.7377, v_c1=0.7377), -3.3e-3, runs, figures, failures)
    return locks, figures, failures, decks, runs


def test_fine_run_in_lock_reads_its_figures_and_passes(monkeypatch, tmp_path):
    locks, figures, failures, decks, runs = fine_case(monkeypatch, tmp_path)
    assert not failures
    assert figures["fine_cycles"] == 10
    assert figures["fine_periods_min"] == figures["fine_periods_max"] == 4
    assert figures["fine_unpaired_references"] == 0
    assert figures["fine_injection_gain"] == pytest.approx(0.5, abs=0.01)
    assert figures["fine_neutral_misalignment_ps"] == pytest.approx(-14.0, abs=0.2)
    assert figures["fine_misalignment_min_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["fine_step_max_ps"] == pytest.approx(-8.0, abs=0.05)
    # one period 8 to 10 ps short and the next as long
    assert figures["dj_pp_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(4.32, abs=1e-3)
    assert locks == [pytest.approx(2e-12, abs=0.05e-12)]
    assert "tran 7.9000e-12" in decks[0] and ".ic v(vctrl)=0.7344" in decks[0]
    assert runs.simulated["fine"] == pytest.approx(10 * T_REF + T_REF / 8 + T_REF / 4)


def test_fine_run_with_a_wrong_sign_step_fails(monkeypatch, tmp_path):
    _, figures, failures, _, _ = fine_case(monkeypatch, tmp_path, step_gain=+0.5)
    assert figures["fine_injection_gain"] == pytest.approx(-0.5, abs=0.01)
    assert any("toward the reference" in failure for failure in failures)


def test_fine_run_near_the_neutral_point_passes(monkeypatch, tmp_path):
    # steps of the ff_cold kind, with the sign of the misalignment in some cycles
    _, figures, failures, _, _ = fine_case(monkeypatch, tmp_path, neutral=3.5e-12)
    assert figures["fine_step_max_ps"] > 0 > figures["fine_step_min_ps"]
    assert figures["fine_injection_gain"] == pytest.approx(0.5, abs=0.01)
    assert not failures


def test_fine_run_with_a_missing_ring_edge_fails(monkeypatch, tmp_path):
    _, figures, failures, _, _ = fine_case(monkeypatch, tmp_path, missing_ring_edge=True)
    assert figures["fine_periods_min"] == 3
    assert any("ring periods" in failure for failure in failures)


def test_fine_run_whose_detector_error_grows_fails(monkeypatch, tmp_path):
    _, figures, failures, _, _ = fine_case(monkeypatch, tmp_path, error_growth=0.3e-12)
    assert figures["fine_error_last_half_ps"] > figures["fine_error_first_half_ps"]
    assert any("grows" in failure for failure in failures)


def start_case(monkeypatch, fb_at, ref_pfd_at):
    def load(workdir, name, columns, stop):
        t = np.arange(0.0, stop, 1e-12)
        fb = np.where((t > fb_at) & (t < fb_at + T_REF / 2), 1.8, 0.0)
        ref = np.where(t > ref_pfd_at, 1.8, 0.0) if ref_pfd_at else np.zeros_like(t)
        return {"time": t, "v(x1.fb)": fb, "v(x1.ref_pfd)": ref}

    decks = []
    monkeypatch.setattr(loop, "run_ngspice", lambda workdir, name, text: decks.append(text) or 9.0)
    monkeypatch.setattr(loop, "load", load)
    setup = dict(header="h", netlist="n", includes=[], vdd=1.8, band=0, vctrl_start=0.7006,
                 lpf_nodes=[], kick_ring=True, max_step=32e-12, reset_release=20e-9)
    return loop.start_probe(setup, "/tmp", 23.5122e-9, 150e-12), decks


def test_start_probe_corrects_the_reference_delay_by_its_first_comparison(monkeypatch):
    # the ff_cold case: FB 6 ps later and REF_PFD 3.6 ps earlier than the tuning probes said
    (ref_delay, first, stop, cpu), decks = start_case(monkeypatch, 24.0903e-9,
                                                      23.5122e-9 + 718.4e-12)
    assert first == pytest.approx(140.3e-12, abs=1.5e-12)
    assert ref_delay == pytest.approx(23.5122e-9 + 150e-12 - first, abs=1e-16)
    assert stop == pytest.approx(23.5122e-9 + 3e-9) and cpu == 9.0
    assert "pulse(0 1.8 2.351220e-08" in decks[0]


def test_start_probe_without_its_edges_fails(monkeypatch):
    with pytest.raises(BenchError, match="REF_PFD"):
        start_case(monkeypatch, 24.09e-9, None)
    with pytest.raises(BenchError, match="half a period"):
        start_case(monkeypatch, 20.5e-9, 23.5122e-9 + 718.4e-12)
