import csv
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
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


def bench_pick(table, start):
    """The bench's pick, measuring from table only the bands that pick_band asks for."""
    measured = {b: table[b] for b in start}
    for _ in range(len(ring.BANDS)):
        band, missing = ring.pick_band(measured)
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


def counts(freq):
    """Counts of the search's window, 32 cycles of clk78 on both edges of DIV8."""
    return 64.0 * freq / ring.TARGET_MHZ


def clear_of_the_count(table):
    """Whether the RTL's count, which lands on either integer beside the exact one, cannot move
    a binary step or the choice between the last pair."""
    if any(64.0 < counts(f) < 65.5 for f in table.values()):
        return False
    slow = [f for f in table.values() if f <= ring.TARGET_MHZ]
    fast = [f for f in table.values() if f > ring.TARGET_MHZ]
    if not slow or not fast:
        return True
    return abs((64.0 - counts(max(slow))) - (counts(min(fast)) - 64.0)) > 2.5


def rtl_picks(tables, folder):
    """The band that rtl/sequencer.sv picks from each table, from tb/search_tb.sv in Icarus."""
    path = folder / "tables.txt"
    path.write_text("".join(" ".join(f"{table[b]:.4f}" for b in ring.BANDS) + "\n"
                            for table in tables))
    image = folder / "search.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "search_tb", *sources,
                    str(ROOT / "tb" / "search_tb.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+tables={path}"], check=True,
                         capture_output=True, text=True, timeout=120)
    picks = {int(i): int(b) for i, b in re.findall(r"^pick (\d+) (\d+)$", run.stdout, re.M)}
    assert f"tables {len(tables)}" in run.stdout, run.stdout[-500:]
    assert sorted(picks) == list(range(len(tables))), run.stdout[-500:]
    return [picks[i] for i in range(len(tables))]


def search_tables(count, seed):
    """Rising tables with 625 MHz anywhere from below band 0 to above band 7."""
    rng = random.Random(seed)
    for _ in range(count):
        freq = ring.TARGET_MHZ * math.exp(rng.uniform(-1.3, 0.25))
        table = {}
        for band in ring.BANDS:
            table[band] = freq
            freq *= 1.0 + rng.uniform(0.03, 0.25)
        yield table


@pytest.fixture(scope="module")
def rtl_tables(tmp_path_factory):
    tables = [t for t in search_tables(400, seed=11) if clear_of_the_count(t)][:160]
    return tables, rtl_picks(tables, tmp_path_factory.mktemp("search"))


def test_rtl_tables_cover_both_ends(rtl_tables):
    tables, picks = rtl_tables
    assert len(tables) == 160
    fast = [p for t, p in zip(tables, picks) if min(t.values()) > ring.TARGET_MHZ]
    slow = [p for t, p in zip(tables, picks) if max(t.values()) <= ring.TARGET_MHZ]
    assert len(fast) >= 10 and set(fast) == {0}
    assert len(slow) >= 10 and set(slow) == {7}


def test_pick_matches_rtl_search(rtl_tables):
    for table, expected in zip(*rtl_tables):
        assert bench_pick(table, [3, 4]) == expected, table
        assert bench_pick(table, list(ring.BANDS)) == expected, table


def test_rtl_search_known_answer(tmp_path):
    table = {b: 500.0 + 40.0 * b for b in ring.BANDS}
    assert rtl_picks([table], tmp_path) == [3]
    assert bench_pick(table, list(ring.BANDS)) == 3


def test_pick_tie_goes_up():
    assert ring.pick_band({1: 600.0, 2: 650.0}) == (2, None)
    assert ring.pick_band({1: 600.0, 2: 651.0}) == (1, None)


def test_pick_asks_for_the_pair():
    assert ring.pick_band({3: 700.0, 4: 760.0}) == (None, 2)
    assert ring.pick_band({3: 500.0, 4: 560.0}) == (None, 5)
    assert ring.pick_band({2: 560.0, 5: 760.0}) == (None, 3)


def test_pick_ends_of_the_range():
    assert ring.pick_band({6: 560.0, 7: 600.0}) == (7, None)
    assert ring.pick_band({0: 650.0, 1: 700.0}) == (0, None)


@pytest.mark.parametrize("freqs, band", [
    ({6: 520.0, 7: 560.0}, 7),
    ({0: 680.0, 1: 740.0}, 0),
    ({0: 560.0, 1: 700.0}, 0),
])
def test_pick_far_from_the_target_acquires(freqs, band):
    assert ring.pick_band(freqs) == (band, None)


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
    figures, picks = ring.band_hold(*load_case("ring_hold_cold_limits.csv"))
    assert picks == {"cold_low": 2, "hot_high": 1}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.575)
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(1.025)
    assert figures["band_hold_margin_mv"] == pytest.approx(75.0)


def test_hold_limited_hot_to_cold():
    figures, picks = ring.band_hold(*load_case("ring_hold_hot_limits.csv"))
    assert picks == {"cold_low": 3, "hot_high": 3}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.775)
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(0.975)
    assert figures["band_hold_margin_mv"] == pytest.approx(225.0)


def test_hold_band_that_cannot_reach():
    figures, picks = ring.band_hold(*load_case("ring_hold_unreachable.csv"))
    assert picks == {"cold_low": 2, "hot_high": 1}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.075)
    assert figures["band_hold_margin_mv"] == pytest.approx(-425.0)


def test_hold_end_band_far_from_the_target():
    # band 7 at cold_low runs 6.6 counts slow at VMID and is still acquired and held
    figures, picks = ring.band_hold(*load_case("ring_hold_end_band.csv"))
    assert picks == {"cold_low": 7, "hot_high": 6}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.605)
    assert figures["hold_vctrl_cold_low_v"] == pytest.approx(0.85 + 105.0 / (40.0 / 0.35))
    assert figures["band_hold_margin_mv"] == pytest.approx(-568.75)


def test_hold_end_band_without_its_curve_fails():
    with pytest.raises(ValueError):
        ring.band_hold(*load_case("ring_hold_no_band.csv"))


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
    # a band's first point follows the first point of the band above, which runs faster
    assert ring.step_period(table, bands, vctrls, 0, 1.2) == pytest.approx(1e-6 / 720.0)
    assert ring.step_period(table, bands, vctrls, 0, 0.5) == pytest.approx(1e-6 / 620.0)
    assert ring.step_period(table, bands, vctrls, 0, 0.85) == pytest.approx(1e-6 / 585.0)


def test_sweep_steps_from_faster_points():
    points = [(b, v) for b in (7, 6, 5) for v in (1.2, 0.85, 0.5)]
    periods = [ring.sweep_periods(points, k) for k in range(len(points))]
    assert periods[0] == (repr(ring.FIRST_PERIOD), repr(ring.FIRST_EXPECT))
    assert periods[1] == ("p_b7v1200", "p_b7v1200")
    assert periods[3] == ("p_b7v1200", "p_b7v1200")
    assert periods[4] == ("p_b6v1200", "p_b6v1200 * p_b7v850 / p_b7v1200")
    assert periods[5] == ("p_b6v850", "p_b6v850 * p_b7v500 / p_b7v850")
    assert periods[6] == ("p_b6v1200", "p_b6v1200 * p_b6v1200 / p_b7v1200")
    assert periods[8] == ("p_b5v850", "p_b5v850 * p_b6v500 / p_b6v850")
    text = ring.control(points, 1.8, 50)
    assert text.count("tran $tstep $tlast 0 $tstep") == len(points)
    assert text.count("let p_b5v500 = (t2 - t1) / 4") == 1


def test_extreme_points_repeat_the_sweeps_periods():
    bands, vctrls = [5, 6, 7], [0.5, 0.85, 1.2]
    table = {(b, v): (500.0 + 60.0 * b + 200.0 * v, 1.0, 1e-10, 1e-10)
             for b in bands for v in vctrls}

    def period(b, v):
        return 1e-6 / table[(b, v)][0]

    assert ring.sweep_step(table, bands, vctrls, 7, 1.2) == (ring.FIRST_PERIOD, ring.FIRST_EXPECT)
    step, expect = ring.sweep_step(table, bands, vctrls, 6, 0.85)
    assert step == pytest.approx(period(6, 1.2))
    assert expect == pytest.approx(period(6, 1.2) * period(7, 0.85) / period(7, 1.2))
    step, expect = ring.sweep_step(table, bands, vctrls, 5, 1.2)
    assert step == pytest.approx(period(6, 1.2))
    assert expect == pytest.approx(period(6, 1.2) ** 2 / period(7, 1.2))
    with pytest.raises(ValueError):
        ring.sweep_value("p_b6v1200 + p_b7v1200", table)


def test_keyed_point_runs_once():
    lines = ring.point_block(2, 0.85, 1.8, 50, "1.5e-09", "1.6e-09", key=True)
    assert lines[0] == "if have_b2v850 eq 0" and lines[-1] == "end"
    assert "  let have_b2v850 = 1" in lines
    assert any(line.strip() == "let f_b2v850 = 1 / p_b2v850" for line in lines)
    assert "  let pexp = 1.6e-09" in lines and "  let pstep = 1.5e-09" in lines


@pytest.mark.parametrize("curve, needs", [
    ({0.5: 650.0, 0.85: 700.0, 1.2: 760.0}, [0.85, 0.5]),
    ({0.5: 560.0, 0.85: 600.0, 1.2: 640.0}, [0.85, 1.2, 0.5]),
    ({0.5: 600.0, 0.85: 640.0, 1.2: 680.0}, [0.85, 0.5, 1.2]),
    ({0.5: 500.0, 0.85: 550.0, 1.2: 600.0}, [0.85, 1.2]),
])
def test_hold_measures_only_what_the_figure_uses(curve, needs):
    known = {}
    while (vctrl := ring.hold_vctrl_needed(known)) is not None:
        known[vctrl] = curve[vctrl]
    assert list(known) == needs
    assert ring.vctrl_from(known) == pytest.approx(ring.vctrl_for(sorted(curve.items())))


@pytest.mark.parametrize("known", [
    {0.85: 600.0},
    {0.5: 520.0, 1.2: 660.0},
    {0.5: 700.0, 0.85: 690.0},
    {0.85: 560.0, 1.2: 550.0},
    {0.5: 650.0, 0.85: float("nan")},
])
def test_hold_curve_unusable_fails(known):
    with pytest.raises(ValueError):
        ring.vctrl_from(known)


def test_hold_from_a_chord():
    vmid = {"cold_low": {1: 590.0, 2: 650.0}, "hot_high": {1: 600.0, 2: 780.0}}
    curves = {("hot_high", 2): [(0.5, 710.0), (0.85, 780.0)],
              ("cold_low", 1): [(0.5, 520.0), (0.85, 590.0), (1.2, 660.0)]}
    figures, picks = ring.band_hold(vmid, curves)
    assert picks == {"cold_low": 2, "hot_high": 1}
    assert figures["hold_vctrl_hot_high_v"] == pytest.approx(0.075)
    assert figures["band_hold_margin_mv"] == pytest.approx(-425.0)


def test_hold_with_a_missing_point_fails():
    vmid = {"cold_low": {1: 590.0, 2: 650.0}, "hot_high": {1: 600.0, 2: 680.0}}
    curves = {("hot_high", 2): [(0.5, 610.0), (0.85, 680.0)],
              ("cold_low", 1): [(0.5, 520.0), (0.85, 590.0), (1.2, 660.0)]}
    with pytest.raises(ValueError):
        ring.band_hold(vmid, curves)
    with pytest.raises(ValueError):
        ring.band_hold(vmid, {("hot_high", 2): [(0.5, 610.0), (0.85, 680.0), (1.2, 750.0)]})


def test_walk_tree_picks_as_the_rtl():
    rng = random.Random(5)
    for table in random_tables(2000, seed=17):
        start = rng.choice(ring.BANDS)
        tree = ring.decision_tree(ring.walk_needed(start), {})
        freqs = {(b, ring.MID_WINDOW): f for b, f in table.items()}
        measured = ring.follow_tree(tree, freqs)
        assert measured[0] == (start, ring.MID_WINDOW)
        assert len(set(measured)) == len(measured)
        vmid = {b: table[b] for b, _ in measured}
        assert ring.pick_band(vmid)[0] == bench_pick(table, list(ring.BANDS)), (start, table)


def test_hold_tree_measures_what_vctrl_from_needs():
    rng = random.Random(23)
    for _ in range(2000):
        f0 = rng.uniform(450.0, 800.0)
        f1 = f0 * (1 + rng.uniform(0.02, 0.2))
        f2 = f1 * (1 + rng.uniform(0.02, 0.2))
        curve = dict(zip(ring.HOLD_VCTRL, (f0, f1, f2)))
        tree = ring.decision_tree(ring.hold_needed(3), {})
        measured = ring.follow_tree(tree, {(3, v): f for v, f in curve.items()})
        known = {v: curve[v] for _, v in measured}
        inside = f0 <= ring.TARGET_MHZ <= f2
        assert len(known) == (3 if inside else 2)
        assert ring.vctrl_from(known) == pytest.approx(ring.vctrl_for(sorted(curve.items())))


def test_tree_leaves_out_what_is_known():
    known = {(3, 0.85): 640.0, (3, 0.5): 560.0}
    assert ring.decision_tree(ring.hold_needed(3), known) == ((3, 1.2), None, None)
    assert ring.decision_tree(ring.hold_needed(3), {**known, (3, 1.2): 700.0}) is None


def corner_freq(band, vctrl):
    return 430.0 * 1.13 ** band * (1.0 + 0.45 * (vctrl - 0.5))


SCALES = {"cold_low": 0.86, "cold_high": 0.97, "hot_low": 1.03, "hot_high": 1.08}


def fake_run(self, extreme, known, trees):
    freqs = {(b, v): corner_freq(b, v) * SCALES[extreme]
             for b in ring.BANDS for v in ring.HOLD_VCTRL}
    for tree in trees:
        for point in ring.follow_tree(tree, freqs):
            self.found[(extreme, *point)] = (freqs[point], 1.0, 1e-10, 1e-10)
    self.runs += 1


def extremes_of_corner_table(monkeypatch):
    """extreme_figures on the corner table, with the extreme runs faked."""
    monkeypatch.setattr(ring.Extremes, "run", fake_run)
    vctrls = list(ring.VCTRL_POINTS)
    table = {(b, v): (corner_freq(b, v), 1.0, 1e-10, 1e-10) for b in ring.BANDS for v in vctrls}
    problems = []
    result = ring.extreme_figures(dict(temp=27, vdd=1.8), table, list(ring.BANDS), vctrls, 50,
                                  problems)
    assert problems == []
    return result


def test_extremes_measure_what_the_figures_use(monkeypatch):
    result = extremes_of_corner_table(monkeypatch)

    # the same figures from every band and control voltage at the extremes
    vmid = {e: {b: corner_freq(b, 0.85) * SCALES[e] for b in ring.BANDS} for e in ring.HOLD_PAIR}
    curves = {(e, b): [(v, corner_freq(b, v) * SCALES[e]) for v in ring.HOLD_VCTRL]
              for e in ring.HOLD_PAIR for b in ring.BANDS}
    expected, picks = ring.band_hold(vmid, curves)
    assert picks == {"cold_low": 3, "hot_high": 1}
    for name, value in expected.items():
        assert result[name] == pytest.approx(value), name
    assert result["band_drift_pct"] == pytest.approx(100.0 * (1.08 / 0.86 - 1.0))
    assert result["extreme_runs"] == 5

    # the walks 2, 3, 4 and 2, 1, the chords of band 1 over 0.85 and 1.2 V cold and of band 3 over
    # 0.5 and 0.85 V hot, and the drift band at the other two extremes
    assert result["extreme_points"] == 11


def test_extremes_hold_an_end_band_far_from_the_target(monkeypatch):
    # band 0 runs 8.8 counts fast at VMID at hot_high, so the search there acquires band 0
    monkeypatch.setitem(SCALES, "hot_high", 1.40)
    result = extremes_of_corner_table(monkeypatch)
    assert result["hold_band_cold_low"] == 3 and result["hold_band_hot_high"] == 0
    assert result["hold_vctrl_cold_low_v"] == pytest.approx(
        0.5 + (625.0 / (430.0 * 0.86) - 1.0) / 0.45)
    assert "band_hold_margin_mv" in result
    assert result["extreme_runs"] == 5


def test_extreme_point_without_frequency_is_a_problem(monkeypatch):
    def lossy_run(self, extreme, known, trees):
        fake_run(self, extreme, known, trees)
        if extreme == "hot_high":
            self.found.pop(("hot_high", 1, ring.MID_WINDOW))

    monkeypatch.setattr(ring.Extremes, "run", lossy_run)
    vctrls = list(ring.VCTRL_POINTS)
    table = {(b, v): (corner_freq(b, v), 1.0, 1e-10, 1e-10) for b in ring.BANDS for v in vctrls}
    problems = []
    result = ring.extreme_figures(dict(temp=27, vdd=1.8), table, list(ring.BANDS), vctrls, 50,
                                  problems)
    assert len(problems) == 1 and "hot_high" in problems[0]
    assert "band_hold_margin_mv" not in result and "band_drift_pct" not in result
