import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import __main__ as command  # noqa: E402
from model import fit as fitting  # noqa: E402
from model import jitter, transfer  # noqa: E402

T = 6.4e-9
N = 4
FREQS = np.array([1e4, 1e5, 1e6, 1e7, 5e7, 7.8e7])


# hand values: omega_c = Icp R1 Kvco / N = 2.5e7 rad/s (3.979 MHz), the zero a decade below it
# (C1 = 10 / (omega_c R1)) and C2 a hundredth of C1, so the pole lies near a decade above
R1 = 10e3
C1 = 40e-12
C2 = 0.4e-12
ICP = 40e-6
KVCO = 250e6
FC_HAND = 3.979e6
MARGIN_HAND = 78.58


def hand_fit(lag_poles=(), lag_tail=()):
    return fitting.Fit(corner="tt", vdd=1.8, vmid=0.85, tuning={0: [(0.5, 400e6), (1.2, 800e6)]},
                       icp_unit=ICP / 2, r1=R1, c1=C1, c2=C2, lag_poles_s=list(lag_poles),
                       lag_tail=list(lag_tail))


# causal hold and the realignment transfer functions

def test_hold_delays_half_a_period():
    f = 1e5
    value = transfer.hold(f, T)
    assert abs(value) == pytest.approx(1.0, abs=1e-4)
    assert np.angle(value) == pytest.approx(-math.pi * f * T, rel=1e-6)


def test_beta_zero_is_a_plain_pump_loop():
    assert np.allclose(transfer.h_vco(FREQS, 0.0, T), 1.0)
    assert np.allclose(transfer.h_ref(FREQS, 0.0, T, N), 0.0)
    assert np.allclose(transfer.h_detector(FREQS, 0.0, T), 1.0)


def test_beta_zero_crossover_and_margin_from_hand_values():
    plant = transfer.Plant(hand_fit(), 0, icp=1, kvco=KVCO)
    fc, margin = plant.crossover()
    assert fc == pytest.approx(FC_HAND, rel=0.02)
    assert margin == pytest.approx(MARGIN_HAND, abs=0.5)


def test_lag_pole_takes_its_angle_from_the_margin():
    # a 4 ns pole at omega_c = 2.5e7 rad/s costs atan(0.1) = 5.71 degrees
    plant = transfer.Plant(hand_fit(lag_poles=[4e-9]), 0, icp=1, kvco=KVCO)
    fc, margin = plant.crossover()
    assert fc == pytest.approx(FC_HAND, rel=0.02)
    assert margin == pytest.approx(MARGIN_HAND - 5.71, abs=0.5)

    # the same 4 ns for half the step alone: atan(0.1) - atan(0.05) = 2.85 degrees
    plant = transfer.Plant(hand_fit(lag_tail=[0.5, 4e-9]), 0, icp=1, kvco=KVCO)
    assert plant.crossover()[1] == pytest.approx(MARGIN_HAND - 2.85, abs=0.5)


def test_beta_one_closed_forms():
    z1 = np.exp(-2j * np.pi * FREQS * T)
    s_t = 2j * np.pi * FREQS * T
    assert np.allclose(transfer.h_vco(FREQS, 1.0, T), 1 - (1 - z1) / s_t)
    assert np.allclose(transfer.h_ref(FREQS, 1.0, T, N), N * (1 - z1) / s_t)
    assert np.allclose(transfer.h_detector(FREQS, 1.0, T), 1 - z1)


def open_loop_apart(f, beta, lag_poles=()):
    """The pump loop's gain at f from the hand values, written out here."""
    s = 2j * math.pi * f
    z = np.exp(s * T)
    filter_impedance = (1 + s * R1 * C1) / (s * (C1 + C2) * (1 + s * R1 * C1 * C2 / (C1 + C2)))
    loop = ICP * KVCO * filter_impedance / (s * N) * (1 - 1 / z) / (1 - (1 - beta) / z)
    for tau in lag_poles:
        loop /= 1 + s * tau
    return loop


@pytest.mark.parametrize("beta", [0.0, 0.25, 0.5, 0.75, 1.0])
@pytest.mark.parametrize("lag_poles", [(), (2e-9, 3e-9)])
def test_phase_is_the_angle_of_the_open_loop(beta, lag_poles):
    fit = hand_fit(lag_poles=lag_poles)
    fit.beta_eff = [0.0, 0.25, 0.5, 0.75, 1.0]
    plant = transfer.Plant(fit, [0.0, 0.25, 0.5, 0.75, 1.0].index(beta), icp=1, kvco=KVCO)
    for f in (1e5, 1e6, 4e6, 2e7, 7e7):
        expected = math.degrees(np.angle(open_loop_apart(f, beta, lag_poles)))
        difference = (plant.phase_deg(f) - expected + 180) % 360 - 180
        assert difference == pytest.approx(0.0, abs=1e-6)
        assert abs(plant.open_loop(f)) == pytest.approx(abs(open_loop_apart(f, beta, lag_poles)),
                                                        rel=1e-9)


@pytest.mark.parametrize("beta", [0.25, 0.5, 1.0])
def test_low_frequency_forms(beta):
    f = 2e3
    s_t = 2j * math.pi * f * T
    # held output phase jwT (1/beta - 1/2), which a non-causal hold would make 1/beta - 3/2
    assert transfer.h_vco(f, beta, T) == pytest.approx(s_t * (1 / beta - 0.5), rel=1e-3)
    # the detector sees the edge before its correction
    assert transfer.h_detector(f, beta, T) == pytest.approx(s_t / beta, rel=1e-3)


def test_beta_one_crossover_closed_form():
    fit = hand_fit()
    plant = transfer.Plant(fit, 4, icp=1, kvco=KVCO)
    c = C1 + C2
    a, b = R1 * C1, R1 * C1 * C2 / c
    gain = ICP * KVCO * T / (N * c)
    # b^2 w^4 + (1 - gain^2 a^2) w^2 - gain^2 = 0 from |gain (1 + jwa) / (jw (1 + jwb))| = 1
    w2 = max(np.roots([b * b, 1 - gain**2 * a**2, -gain**2]).real)
    fc, margin = plant.crossover()
    assert fc == pytest.approx(math.sqrt(w2) / (2 * math.pi), rel=0.01)
    assert 90 < margin < 180


def test_lag_response_known_values():
    fit = hand_fit(lag_poles=[2e-9], lag_tail=[0.25, 10e-9])
    f = 1 / (2 * math.pi * 2e-9)
    expected = (1 / (1 + 1j)) * (0.75 + 0.25 / (1 + 5j))
    assert fit.lag(f) == pytest.approx(expected, rel=1e-12)
    assert fit.lag(1.0) == pytest.approx(1.0, abs=1e-6)
    assert fitting.lag_delay(fit) == pytest.approx(4.5e-9)


# fit

def test_provisional_fit_holds_release1_figures():
    for corner, figures in fitting.RELEASE1.items():
        fit = fitting.provisional(corner)
        assert fit.provisional
        assert fit.frequency(0.5, 0) == pytest.approx(figures["f_low"], rel=1e-6)
        assert fit.frequency(1.2, 7) == pytest.approx(figures["f_high"], rel=1e-6)
        v625 = fit.vctrl_for(625e6, figures["band"])
        assert v625 == pytest.approx(figures["v625"], abs=2e-3)
        assert fit.gain(v625, figures["band"]) == pytest.approx(figures["kvco"], rel=0.05)
        assert fitting._smallest_overlap(lambda v, b: fit.frequency(v, b)) == pytest.approx(
            figures["overlap"], abs=0.005)
        for band in range(8):
            f = np.array(fit.curve(band)[1])
            assert np.all(np.diff(f) > 0)


def test_provisional_fit_refuses_unknown_corner():
    with pytest.raises(fitting.FitError):
        fitting.provisional("nokit")


def test_tuning_csv_is_read(tmp_path):
    tuning = fitting.read_tuning_csv(CASES / "model_tuning.csv")
    assert sorted(tuning) == list(range(8))
    assert tuning[0][0] == (0.5, pytest.approx(476.5e6))
    broken = tmp_path / "tuning.csv"
    broken.write_text("band,vctrl_v,freq_mhz,ring_power_mw\n0,0.5,476.5,0.5\n0,0.7,560,0.5\n")
    with pytest.raises(fitting.FitError):
        fitting.read_tuning_csv(broken)


def test_fit_round_trips_through_json():
    fit = fitting.provisional("ss_hot")
    again = fitting.Fit.from_json(fit.to_json())
    assert again == fit


# command

def test_report_prints_then_fails_under_45_degrees(tmp_path, capsys):
    fit = fitting.provisional("tt")
    fit.r1 = 1.5e3
    path = tmp_path / "fit.json"
    path.write_text(fit.to_json())
    assert command.main(["report", "--fit", str(path)]) == 1
    out = capsys.readouterr().out
    assert "phase_margin_deg_b0 = " in out
    assert "phase_margin_deg_b4 = " in out
    assert out.rstrip().splitlines()[-1].startswith("FAIL")


def test_report_passes_committed_tt(capsys):
    assert command.main(["report", "--corner", "tt"]) == 0
    assert "phase_margin_min_deg" in capsys.readouterr().out


# jitter

def test_random_jitter_fails_without_transistor_inputs(tmp_path, capsys):
    with pytest.raises(jitter.MissingData):
        jitter.random_jitter(fitting.provisional("tt"), 2, None)
    path = tmp_path / "fit.json"
    path.write_text(fitting.provisional("tt").to_json())
    assert command.main(["jitter", "--fit", str(path)]) == 1
    assert "FAIL: rj_rms_ps" in capsys.readouterr().out


def quiet_inputs(**changes):
    """Noise inputs that are all zero but for changes, with flat spectra."""
    values = dict(ring_white_rad2hz=0.0, ring_flicker_rad2hz2=0.0, kvco_hz_per_v=300e6,
                  bias_frequency_hz=[1e4, 1e9], bias_v2hz=[1e-40, 1e-40],
                  pump_frequency_hz=[1e4, 1e9], pump_a2hz=[1e-40, 1e-40],
                  reference_jitter_s=0.0)
    values.update(changes)
    return jitter.NoiseInputs(**values)


def open_loop_fit():
    """A pump too weak to act and no realignment, so the ring's noise reaches the output."""
    fit = fitting.provisional("tt")
    fit.icp_unit = 1e-18
    return fit


def test_ring_noise_integration_known_answer():
    white = 8 * 1.5e13**2 * 1e-23
    total, parts = jitter.random_jitter(open_loop_fit(), 0, quiet_inputs(ring_white_rad2hz=white))
    expected = (math.sqrt(white / (4 * math.pi**2) * (1 / jitter.BAND_LOW_HZ - 1 / jitter.BAND_HIGH_HZ))
                / (2 * math.pi * 625e6))
    assert total == pytest.approx(expected, rel=1e-3)
    assert parts["ring"] == pytest.approx(expected, rel=1e-3)


def test_bias_noise_integration_known_answer():
    kvco, level = 300e6, 1e-13
    inputs = quiet_inputs(kvco_hz_per_v=kvco, bias_v2hz=[level, level])
    _, parts = jitter.random_jitter(open_loop_fit(), 0, inputs)
    phase = kvco**2 * level * (1 / jitter.BAND_LOW_HZ - 1 / jitter.BAND_HIGH_HZ)
    assert parts["bias"] == pytest.approx(math.sqrt(phase) / (2 * math.pi * 625e6), rel=1e-3)


def test_flicker_term_falls_as_one_over_f_cubed():
    f = np.array([1e5, 1e6])
    psd = jitter.ring_phase_psd(quiet_inputs(ring_flicker_rad2hz2=1.0), f)
    assert psd[0] / psd[1] == pytest.approx(1000.0, rel=1e-9)


def test_noise_spectrum_refuses_a_zero():
    inputs = quiet_inputs(pump_a2hz=[0.0, 1e-24])
    with pytest.raises(jitter.MissingData):
        jitter.random_jitter(fitting.provisional("tt"), 2, inputs)


def test_noise_inputs_round_trip(tmp_path):
    inputs = quiet_inputs(ring_white_rad2hz=1e4, source="test")
    path = tmp_path / "noise.json"
    path.write_text(inputs.to_json())
    assert jitter.NoiseInputs.read(path) == inputs
    path.write_text('{"isf_per_charge_rms": 1}')
    with pytest.raises(jitter.MissingData):
        jitter.NoiseInputs.read(path)


def test_jitter_table_lists_every_share_beside_the_total():
    fit = fitting.provisional("tt")
    inputs = quiet_inputs(ring_white_rad2hz=1e5, bias_v2hz=[1e-15, 1e-15],
                          pump_a2hz=[1e-24, 1e-24])
    rows = jitter.jitter_table(fit, inputs)
    assert [row["code"] for row in rows] == [0, 1, 2, 3, 4]
    for row in rows:
        for sigma in (1, 3):
            shares = [row["ring_s"], row["bias_s"], row["pump_s"], row[f"reference_{sigma}ps_s"]]
            assert row[f"total_{sigma}ps_s"] == pytest.approx(math.sqrt(sum(x * x for x in shares)),
                                                              rel=1e-9)
        assert row["reference_3ps_s"] == pytest.approx(3 * row["reference_1ps_s"], rel=1e-9)
        assert row["total_3ps_s"] > row["total_1ps_s"]

    # realignment takes the ring's own noise out, the reference's in
    ring = [row["ring_s"] for row in rows]
    reference = [row["reference_1ps_s"] for row in rows]
    assert all(b < a for a, b in zip(ring, ring[1:]))
    assert all(b > a for a, b in zip(reference, reference[1:]))


def test_jitter_table_with_the_reference_alone_matches_its_integral():
    fit = fitting.provisional("tt")
    rows = jitter.jitter_table(fit, quiet_inputs())
    for row in rows:
        expected = jitter.output_jitter_from_reference(fit, row["code"], 3e-12)
        assert row["total_3ps_s"] == pytest.approx(expected, rel=1e-3)
        assert row["ring_s"] < 1e-18


def test_fit_reads_block_bench_output():
    fit = fitting.from_benches("tt", CASES / "model_tuning.csv", CASES / "model_pfdcp.log",
                               CASES / "model_cp.log", CASES / "model_div.log")
    assert not fit.provisional
    assert fit.delta_s == pytest.approx(12.5e-12)
    assert fit.beta_eff == [0.0, 0.27, 0.52, 0.74, 0.98]
    assert fit.icp_unit == pytest.approx(20.1e-6)
    assert fit.vmid == pytest.approx(0.852)
    assert fit.div_delay_s == pytest.approx(143e-12)


def test_fit_from_some_benches_stays_provisional(tmp_path):
    fit = fitting.from_benches("tt", tuning_csv=CASES / "model_tuning.csv")
    assert fit.provisional and "provisional for" in fit.source
    empty = tmp_path / "pfdcp.log"
    empty.write_text("no figures\n")
    with pytest.raises(fitting.FitError):
        fitting.from_benches("tt", pfdcp_log=empty)


def block_cells():
    return "".join((ROOT / "netlist" / f"{c}.spice").read_text() for c in fitting.BLOCK_CELLS)


def test_isf_deck_connects_every_ring_port():
    from model import isf
    cells = block_cells()
    text = isf.deck(cells, 1.8, 1, 0.665, 0.85, [10e-9], 20e-9, 16e-12)
    line = next(l for l in text.splitlines() if l.startswith("xring "))
    assert len(line.split()) == len(isf.ring_ports(cells)) + 2
    assert "ikick 0 R0 pwl(" in text


def test_kick_pulses_carry_the_kick_charge_at_their_times():
    from model import isf
    kicks = isf.kick_times(1.6e-9, kicks=3)
    assert kicks == pytest.approx(1.6e-9 * (isf.SETTLE_CYCLES + np.array([0.5, 2.55, 4.6])))
    text = isf.deck(block_cells(), 1.8, 1, 0.665, 0.85, kicks, 30e-9, 16e-12)
    pwl = re.search(r"^ikick 0 R0 pwl\((.*)\)$", text, re.M).group(1)
    values = np.array([float(x) for x in pwl.split()]).reshape(-1, 2)
    t, i = values[:, 0], values[:, 1]
    assert np.all(np.diff(t) > 0)
    for kick in kicks:
        inside = (t >= kick) & (t <= kick + 20e-12)
        assert np.trapezoid(i[inside], t[inside]) == pytest.approx(isf.KICK_C, rel=1e-6)
    assert np.trapezoid(i, t) == pytest.approx(3 * isf.KICK_C, rel=1e-6)


def test_instance_refuses_an_unconnected_port():
    with pytest.raises(fitting.FitError):
        fitting.instance(block_cells(), "lpf", "xlpf", {"VCTRL": "VCTRL", "VSS": "0"})
    with pytest.raises(fitting.FitError):
        fitting.instance(block_cells(), "nokit", "x1", {})


def test_kick_steps_known_answer():
    from model import isf
    period = 1.6e-9
    kicks = isf.kick_times(period, kicks=6)
    shifts = [0.3e-12, -1.1e-12, 0.0, 2.0e-12, -0.5e-12, 0.7e-12]
    edges = period * np.arange(140) + 0.2e-9
    for t, shift in zip(kicks, shifts):
        edges[edges > t] += shift
    steps, slope = isf.kick_steps(edges, kicks, period)
    assert slope == pytest.approx(period, rel=1e-6)
    assert steps == pytest.approx(shifts, abs=1e-16)


def test_kick_steps_need_edges_between_kicks():
    from model import isf
    period = 1.6e-9
    kicks = isf.kick_times(period, kicks=4)
    edges = period * np.arange(int(kicks[-1] / period) + 2)
    with pytest.raises(fitting.FitError):
        isf.kick_steps(edges, kicks, period)

    # one clean edge between two kicks is enough, none is not
    edges = period * np.arange(int(kicks[-1] / period) + 8)
    steps, _ = isf.kick_steps(edges, kicks, period)
    assert steps == pytest.approx([0.0] * 4, abs=1e-18)
    late = kicks[1] + isf.SKIP_CYCLES * period
    with pytest.raises(fitting.FitError):
        isf.kick_steps(edges[(edges < late) | (edges > kicks[2])], kicks, period)


def test_settled_period_known_answer():
    periods = 1.62e-9 - 70e-12 * 0.75 ** np.arange(7)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert fitting.settled_period(edges) == pytest.approx(1.62e-9, rel=1e-4)


def test_points_are_parsed_and_a_missing_one_fails():
    periods = 1.6e-9 - 50e-12 * 0.7 ** np.arange(7)
    edges = " ".join(f"{x:.6e}" for x in np.concatenate([[1e-10], 1e-10 + np.cumsum(periods)]))
    log = f"point 1 0.85 1.0e-9 1.1e-9 {edges}\npoint 2 0.85 -1 -1 garbled\n"
    found = fitting.parse_points(log, [(1, 0.85)])
    assert found[(1, 0.85)][0] == pytest.approx(625e6, rel=1e-3)
    assert found[(1, 0.85)][1] == pytest.approx(0.1e-9)
    with pytest.raises(fitting.FitError):
        fitting.parse_points(log, [(1, 0.85), (2, 0.85)])


def test_filter_is_solved_from_two_admittances():
    r1, c1, c2 = 10.5e3, 20.3e-12, 1.83e-12

    def admittance(w):
        return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))

    w_low, w_high = 2 * math.pi * 1e3, 2 * math.pi * 1e8
    solved = fitting.solve_filter(admittance(w_low), w_low, admittance(w_high), w_high)
    assert solved == pytest.approx((r1, c1, c2), rel=1e-6)
    with pytest.raises(fitting.FitError):
        fitting.solve_filter(-admittance(w_low), w_low, admittance(w_high), w_high)


def test_pump_vectors_refuse_garbled_lines():
    assert list(fitting._vector('"cp up 1e-05 2e-05"\n', "up")) == [1e-05, 2e-05]
    with pytest.raises(fitting.FitError):
        fitting._vector("cp up 1e-05 nan\n", "up")
    with pytest.raises(fitting.FitError):
        fitting._vector("cp up 1e-05 x\n", "up")
    with pytest.raises(fitting.FitError):
        fitting._vector("nothing\n", "up")


def test_kick_steps_survive_the_settling_creep():
    from model import isf
    period = 1.6e-9
    kicks = isf.kick_times(period, kicks=6)
    periods = period + 60e-12 * 0.78 ** np.arange(139)
    edges = np.concatenate([[0.2e-9], 0.2e-9 + np.cumsum(periods)])
    shifts = [0.3e-12, -1.1e-12, 0.0, 2.0e-12, -0.5e-12, 0.7e-12]
    for t, shift in zip(kicks, shifts):
        edges[edges > t] += shift
    raw, _ = isf.kick_steps(edges, kicks, period)
    assert abs(raw[0] - shifts[0]) > 5e-12
    steps, _ = isf.kick_steps(isf.without_drift(edges, kicks[0]), kicks, period, edges)
    assert steps == pytest.approx(shifts, abs=0.02e-12)


def test_kick_steps_follow_a_creep_that_outlasts_the_settling():
    from model import isf
    period = 1.6e-9
    kicks = isf.kick_times(period, kicks=6)
    periods = period - 10e-12 * 0.5 ** np.arange(60) - 30e-12 * 0.85 ** np.arange(60)
    edges = np.concatenate([[0.2e-9], 0.2e-9 + np.cumsum(periods)])
    edges += np.random.default_rng(2).normal(0.0, 0.02e-12, edges.size)
    shifts = [0.3e-12, -1.1e-12, 0.0, 2.0e-12, -0.5e-12, 0.7e-12]
    for t, shift in zip(kicks, shifts):
        edges[edges > t] += shift
    after = kicks[-1] + isf.SKIP_CYCLES * period
    before_only, _ = isf.kick_steps(isf.without_drift(edges, kicks[0]), kicks, period, edges)
    assert np.max(np.abs(before_only - shifts)) > 0.2e-12
    steps, _ = isf.kick_steps(isf.without_drift(edges, kicks[0], after), kicks, period, edges)
    assert steps == pytest.approx(shifts, abs=0.03e-12)


# tuning sweep of the model bench

class FakeRing:
    """Stands in for the ring deck's session: answers each point's run with the first rising
    edges of R0 that fall before its stop, for a tuning surface with a settling creep."""

    def __init__(self, surface, vdd=1.8):
        self.surface, self.vdd = surface, vdd
        self.runs, self.steps = [], []

    def command(self, text):
        if not text.startswith("alter vb0"):
            return ""
        values = dict(re.findall(r"^alter (v\w+) dc = (\S+)$", text, re.M))
        band = sum(1 << k for k in range(3) if float(values[f"vb{k}"]) > self.vdd / 2)
        vctrl = float(values["vc"])
        step, stop = (float(x) for x in re.search(r"^tran (\S+) (\S+)", text, re.M).groups())
        edges = int(re.findall(r"rise=(\d+)", text)[-1 if "v(CKW)" not in text else -3])
        period = 1 / self.surface(band, vctrl)
        self.runs.append((band, round(vctrl, 4)))
        self.steps.append(period / step)
        times = 0.95 * period + np.cumsum(
            np.concatenate([[0.0], period * (1 - 0.03 * 0.6 ** np.arange(edges - 1))]))
        shown = [f"{t:.6e}" if t <= stop else "-1" for t in times]
        tfb = times[-3] + 0.1 * period
        return (f"point {band} {vctrl:.4f} {tfb - 80e-12:.6e} {tfb:.6e} {' '.join(shown)}\n"
                if tfb <= stop else f"point {band} {vctrl:.4f} -1 -1 {' '.join(shown)}\n")


class FakeSpice:
    corner, vdd = "tt", 1.8
    cells = None


def sweep_with(monkeypatch, surface, vmid=0.8506):
    ring = FakeRing(surface)

    class Session:
        def __init__(self, spice, name, body):
            assert name == "tuning" and "xdiv " in body

        def __enter__(self):
            return ring

        def __exit__(self, *exc):
            return False

    monkeypatch.setattr(fitting, "Session", Session)
    spice = FakeSpice()
    spice.cells = block_cells()
    tuning, delay = fitting.measure_tuning(spice, vmid)
    return fitting.Fit(corner="tt", vdd=1.8, vmid=vmid, tuning=tuning), delay, ring


def curved(centres, gains):
    return lambda band, v: centres[band] + gains[band] * (v - 0.85) - 150e6 * (v - 0.85) ** 2


TT_CENTRES = [555e6, 654e6, 743e6, 821e6, 895e6, 956e6, 1013e6, 1062e6]


def test_sweep_runs_every_band_at_vmid_and_the_lock_band_about_625_mhz(monkeypatch):
    surface = curved(TT_CENTRES, [180e6, 280e6, 300e6, 300e6, 280e6, 260e6, 240e6, 220e6])
    fit, delay, ring = sweep_with(monkeypatch, surface)
    for band in fitting.BANDS:
        assert fit.frequency(0.8506, band) == pytest.approx(surface(band, 0.8506), rel=2e-3)
    band, v625 = fit.lock_band()
    assert band == 1
    assert surface(1, v625) == pytest.approx(625e6, rel=1e-3)
    pair = [v for v, _ in fit.tuning[1] if abs(v - 0.8506) > 1e-4]
    assert len(pair) == 2 and min(pair) < v625 < max(pair)
    assert max(pair) - min(pair) == pytest.approx(2 * fitting.KVCO_SPAN_V, abs=2e-4)

    # band 0 run once at the lock band's distance above VMID, where it stays under 625 MHz
    assert [v for v, _ in fit.tuning[0]] == pytest.approx([0.8506, 0.8506 + (0.8506 - v625)],
                                                          abs=2e-4)
    assert all(len(fit.tuning[b]) == 1 for b in range(2, 8))
    assert delay == pytest.approx(80e-12, rel=1e-3)
    assert min(ring.steps) >= 0.99 * fitting.STEPS_PER_CYCLE
    assert len(ring.runs) <= 13


def test_sweep_takes_the_other_band_where_it_reaches_625_mhz_nearer_vmid(monkeypatch):
    centres = [610e6, 640e6] + TT_CENTRES[2:]
    gains = [400e6, 100e6, 300e6, 300e6, 280e6, 260e6, 240e6, 220e6]
    surface = lambda band, v: centres[band] + gains[band] * (v - 0.8506)
    fit, _, _ = sweep_with(monkeypatch, surface)
    band, v625 = fit.lock_band()
    assert band == 0
    assert v625 == pytest.approx(0.8506 + 15 / 400, abs=1e-3)
    assert fit.kvco() == pytest.approx(400e6, rel=1e-2)

    # and in the other order, band 1 the steeper
    gains[0], gains[1] = 100e6, 400e6
    centres[0], centres[1] = 600e6, 640e6
    fit, _, _ = sweep_with(monkeypatch, surface)
    assert fit.lock_band()[0] == 1
    assert fit.kvco() == pytest.approx(400e6, rel=1e-2)


def test_sweep_recentres_a_pair_that_misses_625_mhz(monkeypatch):
    gains = [180e6, 120e6, 300e6, 300e6, 280e6, 260e6, 240e6, 220e6]
    surface = lambda band, v: TT_CENTRES[band] + gains[band] * (v - 0.8506)
    fit, _, ring = sweep_with(monkeypatch, surface)
    band, v625 = fit.lock_band()
    assert band == 1
    assert v625 == pytest.approx(0.8506 - 29e6 / 120e6, abs=1e-3)
    assert fit.kvco() == pytest.approx(120e6, rel=1e-3)
    assert len([run for run in ring.runs if run[0] == 1]) == 5
    assert len(fit.tuning[1]) == 3


def test_sweep_runs_a_point_again_when_its_run_ended_early(monkeypatch):
    surface = curved(TT_CENTRES, [180e6, 280e6, 300e6, 300e6, 280e6, 260e6, 240e6, 220e6])
    real = fitting.provisional

    def slow(corner):
        fit = real(corner)
        return fitting.Fit(**{**fit.__dict__, "tuning": {
            b: [(v, 1.6 * f) for v, f in points] for b, points in fit.tuning.items()}})

    monkeypatch.setattr(fitting, "provisional", slow)
    fit, _, ring = sweep_with(monkeypatch, surface)
    assert ring.runs[0] == ring.runs[1] == (7, 0.8506)
    assert fit.frequency(0.8506, 7) == pytest.approx(surface(7, 0.8506), rel=2e-3)


def test_one_point_bands_take_the_nearest_measured_bands_tuning():
    tuning = {0: [(0.85, 500e6)], 1: [(0.7, 600e6), (0.85, 640e6), (1.0, 670e6)],
              2: [(0.85, 800e6)], 3: [(0.85, 900e6)], 4: [(0.6, 900e6), (1.0, 1100e6)]}
    fit = fitting.Fit(corner="tt", vdd=1.8, vmid=0.85, tuning=tuning)
    assert fit.frequency(0.85, 2) == pytest.approx(800e6)
    assert fit.frequency(0.7, 0) == pytest.approx(500e6 * 600 / 640)
    assert fit.gain(0.9, 0) == pytest.approx(500e6 / 640e6 * 30e6 / 0.15)
    assert fit.frequency(0.7, 2) == pytest.approx(800e6 * 600 / 640)
    assert fit.frequency(1.0, 3) == pytest.approx(900e6 * 1100 / 1025)
    assert fit.vctrl_for(625e6, 0) is None
    assert fit.lock_band() == (1, pytest.approx(0.7 + 0.15 * 25 / 40))
    with pytest.raises(fitting.FitError):
        fitting.Fit(corner="tt", vdd=1.8, tuning={0: [(0.85, 5e8)]}).frequency(0.7, 0)


def rc_session(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spice = fitting.Spice("tt", tmp_path)
    body = "v1 a 0 pulse(0 1 0 10p 10p 2n 4n)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    return spice, fitting.Session(spice, "rc", body)


def test_session_answers_each_command_and_keeps_its_log(tmp_path, monkeypatch):
    spice, session = rc_session(tmp_path, monkeypatch)
    with session:
        session.command("save v(b)\ntran 10p 3n")
        output = session.command("let t1 = -1\nmeas tran t1 when v(b)=0.5 rise=1\n"
                                 'echo "t1 $&t1"')
        assert float(re.search(r"^t1 (\S+)$", output, re.M).group(1)) == pytest.approx(
            math.log(2) * 1e-9, rel=1e-2)

        # a measure that finds no crossing leaves the value set before it
        output = session.command("let t2 = -1\nmeas tran t2 when v(b)=0.5 rise=5\n"
                                 'echo "t2 $&t2"')
        assert re.search(r"^t2 -1$", output, re.M)
        session.command("alter r1 = 2k\ntran 10p 3n\nmeas tran t1 when v(b)=0.5 rise=1")
        output = session.command('echo "t1 $&t1"')
        assert float(output.split()[-1]) == pytest.approx(2 * math.log(2) * 1e-9, rel=1e-2)
    assert [name for name, _, _ in spice.runs] == ["rc"]
    assert spice.runs[0][2] > 0
    assert "t2 -1" in (tmp_path / "rc" / "rc.log").read_text()


def test_session_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    _, session = rc_session(tmp_path, monkeypatch)
    with session:
        with pytest.raises(fitting.FitError):
            session.command("tran 10p 3n\nlet x = nosuchvector + 1")
        with pytest.raises(fitting.FitError):
            session.command("nosuchcommand 1 2")
        with pytest.raises(fitting.FitError):
            session.command("quit")
        with pytest.raises(fitting.FitError):
            session.command("tran 10p 3n")


def test_ring_terms_weigh_the_cycle_not_the_kicks():
    from model import isf
    uniform = np.arange(24) / 24
    extra = np.array([0.05, 0.06, 0.07, 0.08])
    phases = np.sort(np.concatenate([uniform, extra]))
    sensitivity = 3e12 * np.sin(2 * np.pi * phases) + 1e12
    kicks = dict(phases=phases, sensitivity=sensitivity, bias_phases=np.arange(8) / 8)
    frequency = np.array([1e5, 1e6, 1e9])
    noise = dict(frequency=frequency, spectra=np.full((8, 3), 2e-23), bias=np.full(3, 1e-12),
                 nb_per_v=0.05)
    terms = isf.ring_inputs(kicks, noise, 625e6)
    assert terms["isf_dc"] == pytest.approx(1e12, rel=1e-2)
    assert terms["isf_rms"] == pytest.approx(math.sqrt(1e24 + 4.5e24), rel=1e-2)
    assert np.mean(sensitivity) > 1.15e12
    assert terms["ring_white_rad2hz"] == pytest.approx(8 * (1e24 + 4.5e24) * 2e-23, rel=1e-6)
    assert terms["ring_flicker_rad2hz2"] == 0
    assert terms["bias_v2hz"] == pytest.approx([4e-10] * 3)


# starving lag from the ring deck

def edges_of(frequency, stop, dt=5e-13):
    """Rising edges of a ring whose frequency follows frequency(t), by its integrated phase."""
    t = np.arange(0.0, stop, dt)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency(t[1:]) + frequency(t[:-1])) * dt)])
    counts = np.arange(1, int(phase[-1]))
    return np.interp(counts, phase, t)


def cascade_step(t, taus):
    """Step response of low-passes in cascade, written out for two and three time constants."""
    t = np.clip(t, 0.0, None)
    if len(taus) == 2:
        a, b = taus
        return 1 - (a * np.exp(-t / a) - b * np.exp(-t / b)) / (a - b)
    a, b, c = taus
    return 1 - (a * a * np.exp(-t / a) / ((a - b) * (a - c)) + b * b * np.exp(-t / b) / ((b - a) * (b - c))
                + c * c * np.exp(-t / c) / ((c - a) * (c - b)))


def lag_ring(poles, tail, step=5e6, creep=30e6, up=12e-9, down=28e-9):
    share, slow = tail if tail else (0.0, None)

    def response(t):
        fast = cascade_step(t, poles)
        return fast if slow is None else (1 - share) * fast + share * cascade_step(t, poles + [slow])

    return lambda t: (625e6 + creep * np.exp(-t / poles[1])
                      + step * (response(t - up) - response(t - down)))


@pytest.mark.parametrize("poles, tail", [([1.0e-9, 2.5e-9], []),
                                         ([2.0e-9, 2.3e-9], [0.35, 10e-9])])
def test_lag_fit_recovers_a_known_ring(poles, tail):
    ring = lag_ring(poles, tail)
    edges = edges_of(ring, 44e-9)
    found = fitting.fit_lag(edges, [(12e-9, 1), (28e-9, -1)], step=5e6)
    fit = hand_fit(found["poles"], found["tail"])
    known = hand_fit(poles, tail)
    assert fitting.lag_delay(fit) == pytest.approx(fitting.lag_delay(known), rel=0.05)
    for f in (10e6, 30e6, 80e6):
        assert abs(fit.lag(f) - known.lag(f)) < 0.03
    assert found["rms_s"] < 0.05e-12


def test_lag_fit_with_the_steps_swapped_fits_badly():
    edges = edges_of(lag_ring([1.0e-9, 2.5e-9], []), 44e-9)
    swapped = fitting.fit_lag(edges, [(12e-9, -1), (28e-9, 1)], step=5e6)
    assert swapped["rms_s"] > fitting.LAG_RMS_LIMIT_S

    # without a size, the swapped steps come out negative
    free = fitting.fit_lag(edges, [(12e-9, -1), (28e-9, 1)])
    assert free["step"] == pytest.approx(-5e6, rel=0.03)


def test_lag_fit_refuses_garbled_edges():
    edges = edges_of(lag_ring([1.0e-9, 2.5e-9], []), 44e-9)
    with pytest.raises(fitting.FitError):
        fitting.fit_lag(edges[::-1], [(12e-9, 1), (28e-9, -1)])
    with pytest.raises(fitting.FitError):
        fitting.fit_lag(np.where(np.arange(edges.size) == 5, np.nan, edges), [(12e-9, 1)])
    with pytest.raises(fitting.FitError):
        fitting.fit_lag(edges[edges < 14e-9], [(12e-9, 1)])


def test_lag_deck_steps_vctrl_about_the_lock_point():
    class Cells:
        corner, vdd = "tt", 1.8
        cells = block_cells()

    text = fitting.lag_deck(Cells(), 5, 0.74)
    wave = re.search(r"^vc VCTRL 0 dc (\S+) pwl\((.*)\)$", text, re.M)
    values = np.array([float(x) for x in wave.group(2).split()]).reshape(-1, 2)
    assert float(wave.group(1)) == pytest.approx(0.73)
    assert values[:, 1].max() == pytest.approx(0.75)
    assert values[-1, 1] == pytest.approx(0.73)
    assert re.search(r"^vb0 BAND0 0 1.8$", text, re.M) and re.search(r"^vb1 BAND1 0 0$", text, re.M)
    assert re.search(r"^vb2 BAND2 0 1.8$", text, re.M)


# start-up under HOLD

def test_hold_figures_known_answer():
    t = np.arange(0.0, 600e-9, 0.5e-9)
    after = np.clip(t - fitting.HOLD_PD_FALL_S, 0.0, None)
    vmid = np.full_like(t, 0.85)
    vctrl = 0.85 - 0.68 * np.exp(-after / 50e-9)
    c1 = 0.85 - 0.68 * np.exp(-after / 80e-9)
    found = fitting.hold_figures(t, vctrl, c1, vmid, [0.17, 0.17])
    assert found["power_down"] == [0.17, 0.17]
    assert found["vctrl_settle_s"] == pytest.approx(50e-9 * math.log(68), abs=1e-9)
    assert found["vctrl_tau_s"] == pytest.approx(50e-9, rel=0.01)
    assert found["c1_tau_s"] == pytest.approx(80e-9, rel=0.01)

    # C1 still away at the end of the run
    with pytest.raises(fitting.FitError):
        fitting.hold_figures(t[:300], vctrl[:300], c1[:300], vmid[:300], [0.17, 0.17])


def test_settle_time_is_the_last_exit():
    t = np.arange(10.0)
    v = np.array([0, 5, 0, 0, 5, 0, 0, 0, 0, 0], dtype=float)
    assert fitting.settle_time(t, v, 0.0, 1.0) == 5.0
    assert fitting.settle_time(t, v, 0.0, 10.0) == 0.0
    assert fitting.settle_time(t, np.append(v, 5.0), 0.0, 1.0) is None


# committed fits

def test_committed_fits_load_for_every_corner():
    for corner in fitting.CORNERS:
        fit = fitting.committed(corner)
        assert fit.corner == corner
        band, vctrl = fit.lock_band()
        assert fit.window[0] <= vctrl <= fit.window[1]
    with pytest.raises(fitting.FitError):
        fitting.committed("nokit")


def test_params_change_names_the_worst_figure_in_either_order():
    old = fitting.Fit(corner="tt", vdd=1.8, tuning={0: [(0.5, 400e6), (1.2, 800e6)]},
                      lag_poles_s=[2e-9, 3e-9], power_down_vctrl_v=0.17, power_down_c1_v=0.17)
    new = replace(old, tuning={0: [(0.5, 408e6), (1.2, 800e6)]}, icp_unit=old.icp_unit * 1.01,
                  delta_s=-3e-12)
    change, worst, delta = fitting.params_change(old, new)
    assert change == pytest.approx(100 * (400 / 408 - 1) * -1, rel=1e-6)
    assert worst == "band 0 at 0.5000 V"
    assert delta == pytest.approx(3.0)

    new = replace(old, tuning={0: [(0.5, 404e6), (1.2, 800e6)]}, icp_unit=old.icp_unit * 1.03)
    change, worst, _ = fitting.params_change(old, new)
    assert worst == "icp_unit" and change == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)

    new = replace(old, lag_poles_s=[2e-9, 4.5e-9])
    assert fitting.params_change(old, new)[1] == "lag delay"
    assert fitting.params_change(old, old)[0] == 0.0

    # a figure that the committed fit lacks is a change without bound
    assert fitting.params_change(replace(old, power_down_c1_v=None), old)[0] == math.inf


def test_offset_netlist_takes_only_missing_cells(tmp_path, monkeypatch):
    given = tmp_path / "given.spice"
    given.write_text((ROOT / "netlist" / "ring.spice").read_text()
                     + (ROOT / "netlist" / "cp.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))

    class Cells:
        corner = "tt"

    path, taken = fitting.offset_netlist(Cells(), tmp_path)
    assert "ring" not in taken and "cp" not in taken
    assert sorted(taken) == sorted(set(fitting.OFFSET_CELLS) - {"ring", "cp"})
    text = path.read_text()
    for cell in fitting.OFFSET_CELLS:
        assert len(re.findall(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)) == 1


def test_offset_run_keeps_its_figures_off_this_bench(tmp_path, monkeypatch, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import pfdcp

    def planted(figures, started):
        figures.update(static_phase_error_ps=-20.0, beta_eff_1=0.3)
        print("static_phase_error_ps = -20")
        raise pfdcp.BenchError("residue over its bound")

    monkeypatch.setattr(pfdcp, "main", planted)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")

    class Cells:
        corner = "tt"
        workdir = tmp_path
        runs = []

    found = fitting.measure_offset(Cells())
    assert found["figures"]["static_phase_error_ps"] == -20.0
    assert "residue" in found["error"]
    assert capsys.readouterr().out == ""
    assert "static_phase_error_ps = -20" in (tmp_path / "offset" / "offset.log").read_text()
    assert os.environ["SIGNOFF_DIR"] == "/nonexistent"
    assert sys.argv[0] != "pfdcp.py"


def test_agreement_fit_refuses_a_single_point(tmp_path, monkeypatch):
    monkeypatch.setattr(fitting, "measure_filter", lambda spice: (10e3, 20e-12, 2e-12))

    class Cells:
        corner, vdd = "tt", 1.8

    with pytest.raises(fitting.FitError):
        fitting.agreement_fit("tt", tmp_path, 1, [(0.74, 625e6)], spice=Cells())
    with pytest.raises(fitting.FitError):
        fitting.agreement_fit("tt", tmp_path, 1, [(0.74, 625e6), (0.74, 630e6)], spice=Cells())


def test_params_command_writes_complete_fits_only(tmp_path, monkeypatch, capsys):
    fit = fitting.committed("tt")
    monkeypatch.setattr(fitting, "PARAMS", tmp_path / "params")
    good = tmp_path / "fit.json"
    good.write_text(fit.to_json())
    assert command.main(["params", str(good)]) == 0
    assert fitting.Fit.from_json((tmp_path / "params" / "tt.json").read_text()) == fit

    for change in (dict(provisional=True), dict(noise=None), dict(lag_poles_s=[])):
        bad = tmp_path / "bad.json"
        bad.write_text(replace(fit, **change).to_json())
        assert command.main(["params", str(bad)]) == 1
    assert "FAIL" in capsys.readouterr().out
