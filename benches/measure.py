"""Edge, jitter, spur, phase and supply figures from ngspice transient output."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Missing, empty, garbled or inconsistent input to a measurement."""


# input checks

def _finite_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def _finite_number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def _waveform(t, v, what="signal"):
    t = _finite_array(t, "time")
    v = _finite_array(v, what)
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points but {what} has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{what} has {len(t)} points, at least 2 are needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _edges(edges, minimum, what="edges"):
    edges = _finite_array(edges, what)
    if len(edges) < minimum:
        raise MeasureError(f"{len(edges)} {what}, at least {minimum} are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} are not strictly increasing")
    return edges


# wrdata files

def _match_column(header, name):
    """Index of a requested vector in the header; v(x) and x name the same node."""
    wanted = name.strip().lower()
    lowered = [column.lower() for column in header]
    hits = [index for index, column in enumerate(lowered) if column == wanted]
    if not hits:
        if wanted.startswith("v(") and wanted.endswith(")"):
            alias = wanted[2:-1]
        else:
            alias = f"v({wanted})"
        hits = [index for index, column in enumerate(lowered) if column == alias]
    if not hits:
        raise MeasureError(f"vector {name!r} is not in the file (columns: {' '.join(header)})")
    if len(hits) > 1:
        raise MeasureError(f"vector {name!r} appears {len(hits)} times in the file")
    return hits[0]


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": t, name: values} for every requested name. A file whose last
    line has no line end is taken as truncated, because ngspice ends every row.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is truncated (last line has no line end)")

    first, _, body = text.partition("\n")
    header = first.split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")
    width = len(header)
    rows = body.splitlines()
    if not rows:
        raise MeasureError(f"{path} has column names but no data")

    for number, row in enumerate(rows, start=2):
        if len(row.split()) != width:
            raise MeasureError(f"{path} line {number}: {len(row.split())} fields, expected {width}")
    try:
        data = np.array(body.split(), dtype=float).reshape(len(rows), width)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row.split():
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: {field!r} is not a number") from None
        raise MeasureError(f"{path}: data do not convert to numbers") from None
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path} line {row + 2}: {header[column]} is {data[row, column]}")

    time = data[:, 0]
    if len(time) > 1:
        steps = np.diff(time)
        if np.any(steps <= 0):
            bad = int(np.argmax(steps <= 0))
            raise MeasureError(f"{path} line {bad + 3}: time {time[bad + 1]!r} does not increase")

    result = {"time": time}
    for name in names:
        result[name] = data[:, _match_column(header, name)]
    return result


# edges and periods

def crossings(t, v, level, rising=True):
    """Linearly interpolated times where v crosses level; empty when it never does.

    A sample equal to the level counts as above it, so a signal that only touches
    the level gives one rising and one falling crossing at the same time.
    """
    t, v = _waveform(t, v)
    level = _finite_number(level, "level")
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(_edges(edges, 2))


def dj_pp(edges):
    """Peak-to-peak period over the edges; needs two periods at least."""
    spans = np.diff(_edges(edges, 3))
    return float(spans.max() - spans.min())


def _line_fit(edges):
    # centre the index and the times to keep picosecond residuals on microsecond times
    index = np.arange(len(edges), dtype=float)
    index -= index.mean()
    offset = edges.mean()
    slope = np.dot(index, edges - offset) / np.dot(index, index)
    return offset + slope * index, slope


def tie(edges):
    """Time-interval error of each edge against the least-squares line through them."""
    edges = _edges(edges, 3)
    fit, _ = _line_fit(edges)
    return edges - fit


def spur_dbc(edges, f_offset):
    """Level of each sideband at f_offset from the carrier, dBc, from the edge times."""
    edges = _edges(edges, 3)
    f_offset = _finite_number(f_offset, "offset frequency")
    _, period = _line_fit(edges)
    f_out = 1.0 / period
    if not 0 < f_offset < f_out / 2 * (1 - 1e-6):
        raise MeasureError(f"offset {f_offset:g} Hz must lie between 0 and half the carrier {f_out:g} Hz")

    # whole offset periods only
    per_offset = f_out / f_offset
    whole = math.floor(len(edges) / per_offset + 1e-9)
    keep = min(len(edges), round(whole * per_offset))
    if whole < 2 or keep < 6:
        raise MeasureError(f"{len(edges)} edges span fewer than two periods of {f_offset:g} Hz")
    edges = edges[:keep]

    # line and sinusoid fitted together, because a line fitted first takes part of the sinusoid
    index = np.arange(keep, dtype=float)
    phase = 2 * math.pi * f_offset * index * period
    basis = np.column_stack([np.ones(keep), index - index.mean(), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, edges - edges.mean(), rcond=None)
    if rank < 4 or np.linalg.cond(basis) > 1e6:
        raise MeasureError(f"spur fit at {f_offset:g} Hz is singular")
    amplitude = math.hypot(coefficients[2], coefficients[3])
    if amplitude == 0:
        raise MeasureError("spur amplitude is exactly zero")
    phase_amplitude = 2 * math.pi * f_out * amplitude
    return 20 * math.log10(phase_amplitude / 2)


# phase against the reference

def _nearest_errors(ref_edges, fb_edges, half_period):
    place = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(place - 1, 0, len(fb_edges) - 1)] - ref_edges
    after = fb_edges[np.clip(place, 0, len(fb_edges) - 1)] - ref_edges
    errors = np.where(np.abs(after) < np.abs(before), after, before)
    missing = np.flatnonzero(np.abs(errors) > half_period)
    if len(missing):
        first = ref_edges[missing[0]]
        raise MeasureError(f"{len(missing)} reference edges have no feedback edge within half a "
                           f"period, the first at {first:.6e} s")
    return errors


def _reference_period(ref_edges):
    return float(np.median(np.diff(ref_edges)))


def phase_errors(ref_edges, fb_edges, t_end=None):
    """Signed time of the nearest feedback edge minus each reference edge.

    With t_end (the end of the simulation) the reference edges later than half a
    period before it are dropped, since their feedback edge may not have happened.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    fb_edges = _edges(fb_edges, 1, "feedback edges")
    period = _reference_period(ref_edges)
    if t_end is not None:
        t_end = _finite_number(t_end, "end time")
        ref_edges = ref_edges[ref_edges <= t_end - period / 2]
        if not len(ref_edges):
            raise MeasureError("no reference edge ends half a period before the end time")
    return _nearest_errors(ref_edges, fb_edges, period / 2)


def lock_error(ref_edges, fb_edges, cycles=32, t_end=None):
    """Largest |phase error| over the last `cycles` reference edges."""
    ref_edges = _edges(ref_edges, 2, "reference edges")
    fb_edges = _edges(fb_edges, 1, "feedback edges")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    period = _reference_period(ref_edges)
    if t_end is not None:
        t_end = _finite_number(t_end, "end time")
        ref_edges = ref_edges[ref_edges <= t_end - period / 2]
    if len(ref_edges) < cycles:
        raise MeasureError(f"{len(ref_edges)} reference edges, {cycles} are needed")
    errors = _nearest_errors(ref_edges[-cycles:], fb_edges, period / 2)
    return float(np.abs(errors).max())


# supply

def net_charge(t, i, t_start, t_stop):
    """Trapezoid integral of i from t_start to t_stop, ends interpolated."""
    t, i = _waveform(t, i, "current")
    t_start = _finite_number(t_start, "start time")
    t_stop = _finite_number(t_stop, "stop time")
    if not t_start < t_stop:
        raise MeasureError(f"start time {t_start:g} is not before stop time {t_stop:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    currents = np.concatenate([[np.interp(t_start, t, i)], i[inside], [np.interp(t_stop, t, i)]])
    return float(np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2)


def mean_power(t, i, vdd, t_start, t_stop):
    """vdd times the mean of i over the window, in watts.

    i must be the current the supply delivers. ngspice reports i(vsource) as the
    current into the positive terminal, which is negative for a supply, so pass
    -i(vvdd). A negative mean raises rather than giving a power that passes any
    upper limit.
    """
    vdd = _finite_number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    charge = net_charge(t, i, t_start, t_stop)
    if charge < 0:
        raise MeasureError("mean supply current is negative; pass the delivered current, -i(vvdd)")
    return vdd * charge / (float(t_stop) - float(t_start))


# settling windows

def window_stats(edges, t_start, t_stop):
    """Mean period, peak-to-peak period and edge count of the edges in [t_start, t_stop].

    The window must lie within the edges give or take one period, so a simulation
    that stopped early raises instead of returning a short window.
    """
    edges = _edges(edges, 3)
    t_start = _finite_number(t_start, "start time")
    t_stop = _finite_number(t_stop, "stop time")
    if not t_start < t_stop:
        raise MeasureError(f"start time {t_start:g} is not before stop time {t_stop:g}")
    typical = float(np.median(np.diff(edges)))
    if t_start < edges[0] - typical or t_stop > edges[-1] + typical:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the edges "
                           f"({edges[0]:g} to {edges[-1]:g} s)")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges in the window {t_start:g} to {t_stop:g} s, "
                           "at least 3 are needed")
    return dict(mean_period=float((inside[-1] - inside[0]) / (len(inside) - 1)),
                dj_pp=dj_pp(inside), count=len(inside))


def _relative(a, b):
    larger = max(abs(a), abs(b))
    return 0.0 if larger == 0 else abs(a - b) / larger


def windows_agree(edges, first, second, width, period_tol=1e-4, dj_tol=0.05, dj_floor=0.0):
    """Whether two windows of `width` seconds show the same mean period and DJ.

    Mean periods must agree within period_tol and DJ within dj_tol, both relative
    to the larger value. DJ values closer than dj_floor seconds also agree.
    """
    width = _finite_number(width, "width")
    if width <= 0:
        raise MeasureError(f"window width must be positive, got {width:g}")
    first = _finite_number(first, "first window start")
    second = _finite_number(second, "second window start")
    one = window_stats(edges, first, first + width)
    two = window_stats(edges, second, second + width)
    period_difference = _relative(one["mean_period"], two["mean_period"])
    dj_difference = _relative(one["dj_pp"], two["dj_pp"])
    dj_close = abs(one["dj_pp"] - two["dj_pp"]) <= dj_floor
    agree = period_difference <= period_tol and (dj_difference <= dj_tol or dj_close)
    return agree, dict(first=one, second=two, period_difference=period_difference,
                       dj_difference=dj_difference)


# phase spacing

def phase_spacings(phase_edges, t_start, cycles):
    """Spacing of every adjacent pair of phases in `cycles` ring cycles from t_start.

    phase_edges holds the rising edges of each phase in the order they fire, PH0 first.
    A ring cycle starts at a PH0 edge and ends at the next one, so spacings[i, k] is
    the edge of phase k+1 minus that of phase k in cycle i, the last column ending at
    the next PH0 edge. Each spacing is read in its own cycle, not averaged, since every
    bit slot of the serializer is one such spacing. errors are the spacings less a
    period over the phase count, with the period the mean length of the cycles read.
    """
    if isinstance(phase_edges, (str, bytes)) or not hasattr(phase_edges, "__len__"):
        raise MeasureError("phase edges must be a list of edge lists, one a phase")
    count = len(phase_edges)
    if count < 2:
        raise MeasureError(f"{count} phases, at least 2 are needed")
    edges = [_edges(one, 2, f"edges of phase {k}") for k, one in enumerate(phase_edges)]
    t_start = _finite_number(t_start, "start time")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)

    first = edges[0]
    typical = float(np.median(np.diff(first)))
    begin = int(np.searchsorted(first, t_start))
    if begin + cycles >= len(first):
        raise MeasureError(f"phase 0 has {len(first) - begin} edges after {t_start:g} s, "
                           f"{cycles + 1} are needed")

    # each phase must fire once, in order, within two nominal spacings of the one before
    limit = 2 * typical / count
    times = np.empty((cycles, count + 1))
    times[:, 0] = first[begin:begin + cycles]
    times[:, count] = first[begin + 1:begin + cycles + 1]
    used = np.empty((cycles, count), dtype=int)
    used[:, 0] = np.arange(begin, begin + cycles)
    for k in range(1, count):
        place = np.searchsorted(edges[k], times[:, k - 1], side="right")
        if np.any(place >= len(edges[k])):
            raise MeasureError(f"phase {k} ends before cycle {int(np.argmax(place >= len(edges[k])))}")
        times[:, k] = edges[k][place]
        used[:, k] = place
    gaps = np.diff(times, axis=1)
    bad = np.argwhere((gaps <= 0) | (gaps > limit))
    if len(bad):
        row, k = bad[0]
        raise MeasureError(f"phase {(k + 1) % count} is {gaps[row, k]:.4g} s after phase {k} in "
                           f"cycle {row}, outside 0 to {limit:.4g} s: an edge is missing or extra")
    skipped = np.argwhere(np.diff(used, axis=0) != 1)
    if len(skipped):
        row, k = skipped[0]
        raise MeasureError(f"phase {k} has an extra edge in cycle {row + 1}")

    period = float((times[-1, count] - times[0, 0]) / cycles)
    return dict(spacings=gaps, errors=gaps - period / count, period=period)


# settling on the control voltage and the period

def window_means(t, v, t_start, t_stop, width):
    """Starts and means of v over the successive whole windows of `width` that end at t_stop."""
    width = _finite_number(width, "width")
    t_start = _finite_number(t_start, "start time")
    t_stop = _finite_number(t_stop, "stop time")
    if width <= 0:
        raise MeasureError(f"window width must be positive, got {width:g}")
    count = math.floor((t_stop - t_start) / width + 1e-9)
    if count < 1:
        raise MeasureError(f"{t_start:g} to {t_stop:g} s holds no window of {width:g} s")
    starts = t_stop - width * np.arange(count, 0, -1)
    means = np.array([net_charge(t, v, start, start + width) / width for start in starts])
    return starts, means


def settling(t, vctrl, edges, t_start, t_stop, width, gap, vctrl_tol, period_tol=1e-4,
             dj_tol=0.05, dj_floor=0.0):
    """Whether a segment has settled, judged on VCTRL and the ring's period.

    The detector error is not used, because realignment holds it small while VCTRL and
    the period still move. VCTRL is averaged over successive windows of `width` ending at
    t_stop, and every mean over the last gap + width must lie within vctrl_tol of the
    final one. The edges' mean period and DJ must agree (windows_agree) between the
    window ending at t_stop and the one `gap` earlier. The settling time runs from
    t_start to the first window after which every mean stays within vctrl_tol.
    """
    gap = _finite_number(gap, "gap")
    vctrl_tol = _finite_number(vctrl_tol, "VCTRL tolerance")
    if gap <= 0 or vctrl_tol <= 0:
        raise MeasureError("gap and VCTRL tolerance must be positive")
    if gap + width > t_stop - t_start:
        raise MeasureError(f"two windows {gap:g} s apart do not fit in {t_start:g} to {t_stop:g} s")
    t, vctrl = _waveform(t, vctrl, "VCTRL")
    starts, means = window_means(t, vctrl, t_start, t_stop, width)
    outside = np.flatnonzero(np.abs(means - means[-1]) > vctrl_tol)
    first = outside[-1] + 1 if len(outside) else 0
    held = starts >= t_stop - gap - width - width * 1e-6
    vctrl_settled = not np.any(np.abs(means[held] - means[-1]) > vctrl_tol)
    agree, stats = windows_agree(edges, t_stop - gap - width, t_stop - width, width,
                                 period_tol, dj_tol, dj_floor)
    return dict(settled=bool(vctrl_settled and agree), vctrl_settled=bool(vctrl_settled),
                period_settled=bool(agree), settle_time=float(starts[first] - t_start),
                vctrl_span=float(np.ptp(means[held])), vctrl_means=means, windows=stats)


# count and pairing of a locked loop

def periods_per_cycle(ref_edges, ring_edges):
    """Ring periods in each reference cycle.

    Each cycle is counted from half a ring period before the ring edge that typically follows
    its reference edge, so a boundary falls midway between ring edges and the count of a locked
    ring does not hang on where its edges sit against the reference. Cycles that the ring edges
    do not cover at both ends are left out.
    """
    ref = _edges(ref_edges, 2, "reference edges")
    ring = _edges(ring_edges, 3, "ring edges")
    ring_period = float(np.median(np.diff(ring)))
    place = np.searchsorted(ring, ref)
    inside = place < len(ring)
    if not np.any(inside):
        raise MeasureError("no ring edge follows a reference edge")
    lag = ring[place[inside]] - ref[inside]
    angle = np.angle(np.mean(np.exp(2j * math.pi * lag / ring_period)))
    offset = (angle % (2 * math.pi)) / (2 * math.pi) * ring_period - ring_period / 2
    bounds = ref + offset
    covered = (bounds[:-1] >= ring[0]) & (bounds[1:] <= ring[-1])
    if not np.any(covered):
        raise MeasureError("the ring edges cover no whole reference cycle")
    counts = np.searchsorted(ring, bounds[1:]) - np.searchsorted(ring, bounds[:-1])
    return counts[covered]


def feedback_per_reference(ref_edges, fb_edges, t_end=None):
    """Feedback edges within half a reference period of each reference edge.

    A loop whose feedback and reference edges pair one to one gives 1 for every edge. With
    t_end (the end of the simulation) the reference edges later than half a period before it
    are dropped, since their feedback edge may not have happened.
    """
    ref = _edges(ref_edges, 2, "reference edges")
    fb = _finite_array(fb_edges, "feedback edges")
    if len(fb) > 1 and np.any(np.diff(fb) <= 0):
        raise MeasureError("feedback edges are not strictly increasing")
    period = _reference_period(ref)
    if t_end is not None:
        t_end = _finite_number(t_end, "end time")
        ref = ref[ref <= t_end - period / 2]
        if not len(ref):
            raise MeasureError("no reference edge ends half a period before the end time")
    low = np.searchsorted(fb, ref - period / 2, side="left")
    high = np.searchsorted(fb, ref + period / 2, side="left")
    return high - low


def injection_steps(reference_edges, input_edges, output_edges):
    """Misalignment at the mux and phase step of the injected stage in each injected cycle.

    reference_edges are the reference's edges at the mux (REFT), input_edges the ring's own
    input edges there (R7) and output_edges the stage's output edges that follow them (R0). The
    misalignment is the ring's input edge minus the reference edge, positive when the ring is
    late. The step is the stage's delay in the injected cycle less its median delay in the
    cycles without a reference edge, negative when injection brings the output edge forward.
    """
    reference = _edges(reference_edges, 1, "reference edges")
    ring = _edges(input_edges, 3, "ring input edges")
    output = _edges(output_edges, 3, "stage output edges")
    period = float(np.median(np.diff(ring)))
    nearest = np.clip(np.searchsorted(ring, reference), 1, len(ring) - 1)
    nearest = np.where(np.abs(ring[nearest - 1] - reference) < np.abs(ring[nearest] - reference),
                       nearest - 1, nearest)
    misalignment = ring[nearest] - reference
    if np.any(np.abs(misalignment) >= period / 4):
        raise MeasureError(f"a reference edge lies {np.max(np.abs(misalignment)):.4g} s from the "
                           "ring's edge, outside a quarter period")

    following = np.searchsorted(output, ring, side="right")
    has_output = following < len(output)
    delay = np.full(len(ring), np.nan)
    delay[has_output] = output[following[has_output]] - ring[has_output]
    delay[delay >= period / 2] = np.nan
    free = np.ones(len(ring), dtype=bool)
    free[nearest] = False
    free_delays = delay[free & np.isfinite(delay)]
    if len(free_delays) < 3:
        raise MeasureError(f"{len(free_delays)} stage delays without injection, at least 3 are needed")
    free_delay = float(np.median(free_delays))
    injected = delay[nearest]
    known = np.isfinite(injected)
    if not np.any(known):
        raise MeasureError("no injected cycle has its stage output edge")
    return dict(misalignment=misalignment[known], step=injected[known] - free_delay,
                free_delay=free_delay)


def realignment_gain(misalignment, step, minimum_span=2e-12):
    """Gain and neutral point of injection from the misalignments and steps of injected cycles.

    The step is taken as -gain * (misalignment - neutral), so a stage that pulls its edge toward
    the reference has a positive gain, and the neutral point is the misalignment that injection
    leaves alone. The misalignments must span minimum_span for the line to mean anything.
    """
    misalignment = _finite_array(misalignment, "misalignments")
    step = _finite_array(step, "steps")
    if len(misalignment) != len(step):
        raise MeasureError(f"{len(misalignment)} misalignments against {len(step)} steps")
    if len(step) < 3:
        raise MeasureError(f"{len(step)} injected cycles, at least 3 are needed")
    span = float(np.ptp(misalignment))
    if span < minimum_span:
        raise MeasureError(f"misalignments span {span:.3g} s, under {minimum_span:.3g} s")
    slope, intercept = np.polyfit(misalignment - misalignment.mean(), step, 1)
    gain = -float(slope)
    if abs(gain) < 1e-3:
        raise MeasureError(f"the steps do not follow the misalignment (gain {gain:.2g})")
    return dict(gain=gain, neutral=float(misalignment.mean() - intercept / slope), span=span)
