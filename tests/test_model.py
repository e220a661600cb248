import math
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


def ideal_fit(fc=3e6, kvco=200e6):
    """Filter with its zero at fc / 4 and its pole at 3 fc, scaled for unity gain at fc."""
    wc = 2 * math.pi * fc
    fit = replace(fitting.provisional("tt"))
    icp = fit.icp(1)
    r1 = 1e4
    c1 = 4 / (wc * r1)
    c2 = c1 / 11
    plant_gain = icp * kvco * abs(transfer.z_filter(fc, r1, c1, c2)) / (wc * N)
    fit.r1, fit.c1, fit.c2 = r1, c1, c2
    return fit, kvco / plant_gain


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


def test_beta_zero_crossover_and_margin_closed_form():
    fit, kvco = ideal_fit()
    plant = transfer.Plant(fit, 0, icp=1, kvco=kvco)
    fc, margin = plant.crossover()
    assert fc == pytest.approx(3e6, rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(4) - math.atan(1 / 3)), abs=0.01)


def test_beta_one_closed_forms():
    z1 = np.exp(-2j * np.pi * FREQS * T)
    s_t = 2j * np.pi * FREQS * T
    assert np.allclose(transfer.h_vco(FREQS, 1.0, T), 1 - (1 - z1) / s_t)
    assert np.allclose(transfer.h_ref(FREQS, 1.0, T, N), N * (1 - z1) / s_t)
    assert np.allclose(transfer.h_detector(FREQS, 1.0, T), 1 - z1)


@pytest.mark.parametrize("beta", [0.25, 0.5, 0.75, 1.0])
def test_common_phase_passes_at_every_beta(beta):
    total = transfer.h_vco(FREQS, beta, T) + transfer.h_ref(FREQS, beta, T, N) / N
    assert np.allclose(total, 1.0)


@pytest.mark.parametrize("beta", [0.25, 0.5, 1.0])
def test_low_frequency_forms(beta):
    f = 2e3
    s_t = 2j * math.pi * f * T
    # held output phase jwT (1/beta - 1/2), which a non-causal hold would make 1/beta - 3/2
    assert transfer.h_vco(f, beta, T) == pytest.approx(s_t * (1 / beta - 0.5), rel=1e-3)
    # the detector sees the edge before its correction
    assert transfer.h_detector(f, beta, T) == pytest.approx(s_t / beta, rel=1e-3)


def test_beta_one_crossover_closed_form():
    fit, kvco = ideal_fit()
    plant = transfer.Plant(fit, 4, icp=1, kvco=kvco)
    c = fit.c1 + fit.c2
    a, b = fit.r1 * fit.c1, fit.r1 * fit.c1 * fit.c2 / c
    gain = fit.icp(1) * kvco * T / (N * c)
    # b^2 w^4 + (1 - gain^2 a^2) w^2 - gain^2 = 0 from |gain (1 + jwa) / (jw (1 + jwb))| = 1
    w2 = max(np.roots([b * b, 1 - gain**2 * a**2, -gain**2]).real)
    fc, margin = plant.crossover()
    assert fc == pytest.approx(math.sqrt(w2) / (2 * math.pi), rel=0.01)
    assert 90 < margin < 180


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


def test_report_passes_provisional_tt(capsys):
    assert command.main(["report", "--corner", "tt"]) == 0
    assert "phase_margin_min_deg" in capsys.readouterr().out


# jitter

def test_random_jitter_fails_without_transistor_inputs(capsys):
    with pytest.raises(jitter.MissingData):
        jitter.random_jitter(fitting.provisional("tt"), 2, None)
    assert command.main(["jitter", "--corner", "tt"]) == 1
    assert "FAIL: rj_rms_ps" in capsys.readouterr().out


def test_ring_noise_integration_known_answer():
    fit = fitting.provisional("tt")
    fit.icp_unit = 1e-18
    inputs = jitter.NoiseInputs(isf_per_charge_rms=1.5e13, isf_per_charge_dc=0.0, nodes=8,
                                node_current_psd_a2hz=1e-23, flicker_corner_hz=0.0,
                                pump_current_psd_a2hz=0.0, reference_jitter_s=0.0)
    total, _ = jitter.random_jitter(fit, 0, inputs)
    c = (inputs.nodes * inputs.isf_per_charge_rms**2 * inputs.node_current_psd_a2hz
         / (4 * math.pi**2))
    expected = math.sqrt(c * (1 / jitter.BAND_LOW_HZ - 1 / jitter.BAND_HIGH_HZ)) / (2 * math.pi * 625e6)
    assert total == pytest.approx(expected, rel=1e-3)


def test_reference_jitter_rises_with_beta():
    fit = fitting.provisional("tt")
    rows = jitter.jitter_table(fit)
    values = [row["jitter_3ps_s"] for row in rows]
    assert all(b > a for a, b in zip(values, values[1:]))
    assert rows[2]["jitter_1ps_s"] * 3 == pytest.approx(rows[2]["jitter_3ps_s"], rel=1e-9)
    assert values[-1] < 3e-12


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


def test_isf_deck_connects_every_ring_port():
    from model import isf
    cells = (ROOT / "netlist" / "ring.spice").read_text()
    text = isf.deck("", cells, 1.8, 1, 0.665, 0.85, [10e-9], 20e-9)
    line = next(l for l in text.splitlines() if l.startswith("xring "))
    assert len(line.split()) == len(isf.ring_ports(cells)) + 2
    assert "ikick 0 R0 pwl(" in text
