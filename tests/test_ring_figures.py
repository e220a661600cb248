import csv
import random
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


CASES = Path(__file__).resolve().parent / "cases"


def load_case(name):
    """Frequencies at VMID by extreme and band, and the three-point curves, of a planted table."""
    vmid, points = {}, {}
    with (CASES / name).open() as f:
        for row in csv.DictReader(f):
            extreme, band = row["extreme"], int(row["band"])
            vctrl, freq = float(row["vctrl_v"]), float(row["freq_mhz"])
            points.setdefault((extreme, band), []).append((vctrl, freq))
            if vctrl == ring.MID_WINDOW:
                vmid.setdefault(extreme, {})[band] = freq
    curves = {key: sorted(curve) for key, curve in points.items() if len(curve) == 3}
    return vmid, curves


def rtl_search(freqs):
    """The search of rtl/sequencer.sv on exact counts: three binary steps from band 4, then the
    last trial against its neighbour, a tie going up; None where it sets cal_fail."""
    def count(band):
        return ring.TARGET_COUNTS * freqs[band] / ring.TARGET_MHZ

    def error(value):
        return abs(value - ring.TARGET_COUNTS)

    band, result, step = 4, 0, 2
    while True:
        slow = count(band) <= ring.TARGET_COUNTS
        trial = band if slow else result
        if step == 0:
            known = band
            if slow and band == 7:
                return 7 if error(count(7)) <= ring.REACH_COUNTS else None
            band = band + 1 if slow else band - 1
            take = (error(count(band)) < error(count(known))
                    or (error(count(band)) == error(count(known)) and band > known))
            chosen = band if take else known
            return chosen if error(count(chosen)) <= ring.REACH_COUNTS else None
        result = trial
        band = trial | (1 << (step - 1))
        step -= 1


def bench_pick(table, start):
    """The bench's pick, measuring from table only the bands that pick_band asks for."""
    measured = {b: table[b] for b in start}
    for _ in range(len(ring.BANDS)):
        try:
            band, missing = ring.pick_band(measured)
        except ring.SearchFails:
            return None
        if band is not None:
            return band
        measured[missing] = table[missing]
    raise AssertionError("pick_band asked for more bands than there are")


def random_tables(count, seed):
    rng = random.Random(seed)
    for _ in range(count):
        freq = rng.uniform(300.0, 800.0)
        table = {}
        for band in ring.BANDS:
            table[band] = freq
            freq *= 1.0 + rng.uniform(0.03, 0.25)
        yield table


def test_pick_matches_rtl_search():
    for table in random_tables(3000, seed=11):
        expected = rtl_search(table)
        start = [3, 4]
        assert bench_pick(table, start) == expected, table
        assert bench_pick(table, list(ring.BANDS)) == expected, table


def test_pick_tie_goes_up():
    table = {b: 400.0 + 100.0 * b for b in ring.BANDS}
    table[1], table[2] = 600.0, 650.0
    assert rtl_search(table) == 2
    assert ring.pick_band({1: 600.0, 2: 650.0}) == (2, None)


def test_pick_asks_for_the_pair():
    assert ring.pick_band({3: 700.0, 4: 760.0}) == (None, 2)
    assert ring.pick_band({3: 500.0, 4: 560.0}) == (None, 5)
    assert ring.pick_band({2: 560.0, 5: 760.0}) == (None, 3)


def test_pick_ends_of_the_range():
    assert ring.pick_band({6: 560.0, 7: 600.0}) == (7, None)
    assert ring.pick_band({0: 650.0, 1: 700.0}) == (0, None)


@pytest.mark.parametrize("freqs", [
    {6: 520.0, 7: 560.0},
    {0: 680.0, 1: 740.0},
])
def test_pick_out_of_reach_fails(freqs):
    with pytest.raises(ring.SearchFails):
        ring.pick_band(freqs)
    assert ring.pick_band(freqs, reach=None)[0] in freqs


@pytest.mark.parametrize("freqs", [
    {1: 590.0, 2: float("nan")},
    {1: 590.0, 2: 570.0},
    {1: 590.0, 8: 650.0},
    {1: -590.0, 2: 650.0},
])
def test_pick_garbled_fails(freqs):
    with pytest.raises(ValueError):
        ring.pick_band(freqs)


def test_vctrl_on_a_parabola():
    # f = 600 + 210 x - 80 x^2 around 0.85 V reaches 625 MHz at x = 0.125
    curve = [(0.5, 516.7), (0.85, 600.0), (1.2, 663.7)]
    assert ring.vctrl_for(curve) == pytest.approx(0.975, abs=1e-9)


def test_vctrl_outside_follows_the_chord():
    assert ring.vctrl_for([(0.5, 710.0), (0.85, 780.0), (1.2, 850.0)]) == pytest.approx(0.075)
    assert ring.vctrl_for([(0.5, 405.0), (0.85, 490.0), (1.2, 525.0)]) == pytest.approx(2.2)


@pytest.mark.parametrize("curve", [
    [(0.5, 520.0), (1.2, 660.0)],
    [(0.5, 520.0), (0.85, 500.0), (1.2, 660.0)],
    [(0.5, 520.0), (0.85, float("inf")), (1.2, 660.0)],
    [(0.85, 590.0), (0.5, 520.0), (1.2, 660.0)],
])
def test_vctrl_garbled_curve_fails(curve):
    with pytest.raises(ValueError):
        ring.vctrl_for(curve)


def test_hold_limited_cold_to_hot():
    figures, picks, notes = ring.band_hold(*load_case("ring_hold_cold_limits.csv"))
    assert picks == {"cold_low": 2, "hot_high": 1}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.575)
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(1.025)
    assert figures["band_hold_margin_mv"] == pytest.approx(75.0)


def test_hold_limited_hot_to_cold():
    figures, picks, notes = ring.band_hold(*load_case("ring_hold_hot_limits.csv"))
    assert picks == {"cold_low": 3, "hot_high": 3}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.775)
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(0.975)
    assert figures["band_hold_margin_mv"] == pytest.approx(225.0)


def test_hold_band_that_cannot_reach():
    figures, picks, notes = ring.band_hold(*load_case("ring_hold_unreachable.csv"))
    assert picks == {"cold_low": 2, "hot_high": 1}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.075)
    assert figures["band_hold_margin_mv"] == pytest.approx(-425.0)


def test_hold_without_a_band_has_no_margin():
    figures, picks, notes = ring.band_hold(*load_case("ring_hold_no_band.csv"))
    assert picks == {"hot_high": 6}
    assert figures["hold_search_failures"] == 1
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(1.2 + 65.0 / (40.0 / 0.35))
    assert "band_hold_margin_mv" not in figures
    assert len(notes) == 1 and "cold_low" in notes[0]


def test_hold_falling_table_fails():
    with pytest.raises(ValueError):
        ring.band_hold(*load_case("ring_hold_falling.csv"))


def test_drift_known():
    freqs = {"cold_low": 580.0, "cold_high": 641.0, "hot_low": 677.0, "hot_high": 696.0}
    assert ring.band_drift(freqs) == pytest.approx(20.0)


def test_drift_garbled_fails():
    with pytest.raises(ValueError):
        ring.band_drift({"cold_low": 580.0, "hot_high": float("nan")})


def test_extreme_header():
    header = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
    text = ring.extreme_header(header, -40, 1.71)
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert ".temp 27" not in text and "vdd=1.8\n" not in text


@pytest.mark.parametrize("header", [
    "* no temperature\n.param vdd=1.8\n",
    "* two temperatures\n.temp 27\n.temp 125\n.param vdd=1.8\n",
    "* no supply\n.temp 27\n",
])
def test_extreme_header_unreadable_fails(header):
    with pytest.raises(ValueError):
        ring.extreme_header(header, 125, 1.89)


def test_step_follows_the_sweep():
    bands, vctrls = [0, 1], [0.5, 1.2]
    table = {(b, v): (500.0 + 100.0 * b + 100.0 * v, 1.0, 1e-10, 1e-10)
             for b in bands for v in vctrls}
    assert ring.step_period(table, bands, vctrls, 1, 1.2) == ring.FIRST_PERIOD
    assert ring.step_period(table, bands, vctrls, 1, 0.5) == pytest.approx(1e-6 / 720.0)
    assert ring.step_period(table, bands, vctrls, 0, 1.2) == pytest.approx(1e-6 / 650.0)
    assert ring.step_period(table, bands, vctrls, 0, 0.85) == pytest.approx(1e-6 / 585.0)
