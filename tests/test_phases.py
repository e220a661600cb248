import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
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
