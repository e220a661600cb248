import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402

PERIOD = 1.6e-9


def point(band, vctrl, rise, fall, period=PERIOD):
    t1 = 2e-9
    return (f"point {band} {vctrl} {t1:.6e} {t1 + ring.PERIODS * period:.6e} -1e-3 "
            f"3e-9 {3e-9 + rise:.6e} 4e-9 {4e-9 + fall:.6e}")


def table(rise, fall):
    points = [(0, 0.5), (0, 1.2)]
    log = "\n".join(point(b, v, rise, fall) for b, v in points)
    return ring.parse(log, points, 1.8), points


def test_edges_and_frequency_known():
    found, _ = table(250e-12, 200e-12)
    freq, power, rise, fall = found[(0, 0.5)]
    assert freq == pytest.approx(625.0, rel=1e-6)
    assert power == pytest.approx(1.8, rel=1e-9)
    assert rise == pytest.approx(250e-12) and fall == pytest.approx(200e-12)


@pytest.mark.parametrize("rise, fall", [(250e-12, 200e-12), (200e-12, 250e-12)])
def test_edge_ratio_either_order(rise, fall):
    found, _ = table(rise, fall)
    ratios = [max(r, f) / min(r, f) for _, _, r, f in found.values()]
    assert max(ratios) == pytest.approx(1.25)


def test_worst_ratio_over_points():
    points = [(0, 0.5), (0, 1.2)]
    log = (point(0, 0.5, 200e-12, 200e-12, period=1 / 600e6) + "\n"
           + point(0, 1.2, 300e-12, 200e-12, period=1 / 650e6))
    found = ring.parse(log, points, 1.8)
    figures = ring.figures(found, [0], [0.5, 1.2])
    assert figures["edge_ratio_max"] == pytest.approx(1.5)
    assert figures["kvco_625_mhz_per_v"] == pytest.approx(50 / 0.7, rel=1e-3)
    # 625 MHz lies halfway, nearer neither point, so the rise and fall are one point's
    assert figures["rise_625_ps"] in (pytest.approx(200.0), pytest.approx(300.0))


def test_missing_edge_time_fails():
    points = [(0, 0.5)]
    log = f"point 0 0.5 2e-09 {2e-9 + ring.PERIODS * PERIOD:.6e} -1e-3 3e-9 3.2e-9 -1 4.2e-9"
    with pytest.raises(SystemExit):
        ring.parse(log, points, 1.8)


def test_missing_point_fails():
    points = [(0, 0.5), (0, 1.2)]
    with pytest.raises(SystemExit):
        ring.parse(point(0, 0.5, 250e-12, 200e-12), points, 1.8)


def test_garbled_line_is_not_read():
    points = [(0, 0.5)]
    with pytest.raises(SystemExit):
        ring.parse("point 0 0.5 garbled", points, 1.8)
