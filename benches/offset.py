"""Ring phase, injection step, pump null and select-window arithmetic of the offset bench."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError, _finite_number


# input checks

def _times(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    if len(array) < minimum:
        raise MeasureError(f"{what} has {len(array)} values, at least {minimum} are needed")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{what} are not strictly increasing")
    return array


def _zones(zones):
    checked = []
    for k, zone in enumerate(zones):
        if len(zone) != 2:
            raise MeasureError(f"zone {k} must be a (start, stop) pair")
        start = _finite_number(zone[0], f"start of zone {k}")
        stop = _finite_number(zone[1], f"stop of zone {k}")
        if not start < stop:
            raise MeasureError(f"zone {k} starts at {start:g} s, not before its stop {stop:g} s")
        if checked and start <= checked[-1][1]:
            raise MeasureError(f"zone {k} overlaps or precedes zone {k - 1}")
        checked.append((start, stop))
    return checked


# free-running phase with persistent steps

def phase_fit(edges, zones=(), period=None, tau=None, slots=1):
    """Period, phase and one persistent step per zone from a ring's edges.

    edges maps each edge type (a node and a direction) to its crossing times. Each
    zone (start, stop) holds one disturbance, and the edges inside it are dropped.
    Between zones every type keeps its own offset within the period, and the whole
    waveform moves by one step across each zone:

        t = offset[type] + phase[segment] + n * period + drift * exp(-t / tau)

    phase[0] is zero, and steps are the differences of successive phases, each read
    as the shift of less than half a period that carries one segment onto the next.
    Without tau the period is constant. With slots, each type keeps one offset for
    every cycle number modulo slots, which absorbs a disturbance that repeats every
    slots periods, such as the reference's own edges coupling into the ring. The fit
    is linear least squares over every edge left; a residual over an eighth of the
    period means the waveform did not move as a whole, and raises.
    """
    if not isinstance(edges, dict) or not edges:
        raise MeasureError("edges must map at least one edge type to its times")
    series = {name: _times(times, f"edges of {name}") for name, times in edges.items()}
    zones = _zones(zones)
    bounds = [-math.inf] + [value for zone in zones for value in zone] + [math.inf]
    segments = [(bounds[2 * k], bounds[2 * k + 1]) for k in range(len(zones) + 1)]
    if not (isinstance(slots, int) and slots >= 1):
        raise MeasureError(f"slots must be a positive integer, got {slots!r}")
    if tau is not None:
        tau = _finite_number(tau, "tau")
        if tau <= 0:
            raise MeasureError(f"tau must be positive, got {tau:g}")

    names = list(series)
    kept = []
    for j, name in enumerate(names):
        for k, (start, stop) in enumerate(segments):
            inside = series[name][(series[name] > start) & (series[name] < stop)]
            kept.extend((j, k, time) for time in inside)
    if not kept:
        raise MeasureError("no edge lies outside the zones")
    kind = np.array([row[0] for row in kept])
    segment = np.array([row[1] for row in kept])
    times = np.array([row[2] for row in kept])

    for k in range(len(segments)):
        count = int(np.sum(segment == k))
        if count < 2:
            raise MeasureError(f"segment {k} holds {count} edges, at least 2 are needed")
    first = segment == 0
    missing = [names[j] for j in range(len(names)) if not np.any(first & (kind == j))]
    if missing:
        raise MeasureError(f"no edge of {', '.join(map(str, missing))} before the first zone")

    if period is None:
        spans = []
        for j in range(len(names)):
            for k in range(len(segments)):
                spans.extend(np.diff(times[(kind == j) & (segment == k)]))
        if not spans:
            raise MeasureError("no two edges of one type in one segment to give a period")
        period = float(np.median(spans))
    period = _finite_number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period:g}")

    # cycle numbers: edges of one type within a segment are successive cycles, and each
    # segment is placed within half a period of the one before
    origin = times[first].min()
    offset = np.array([times[first & (kind == j)].min() - origin for j in range(len(names))])
    phase = np.zeros(len(segments))
    cycle = np.zeros(len(times))
    for k in range(len(segments)):
        base = phase[k - 1] if k else 0.0
        groups = []
        for j in range(len(names)):
            here = np.flatnonzero((segment == k) & (kind == j))
            if not len(here):
                continue
            gaps = np.diff(times[here])
            if np.any((gaps < period / 2) | (gaps > 1.5 * period)):
                raise MeasureError(f"edges of {names[j]} in segment {k} are not one a period")
            groups.append((j, here))
        shifts = []
        for j, here in groups:
            start = round((times[here[0]] - origin - offset[j] - base) / period)
            cycle[here] = start + np.arange(len(here))
            shifts.extend(times[here] - origin - offset[j] - base - cycle[here] * period)
        if k:
            base += float(np.median(shifts))
            for j, here in groups:
                start = round((times[here[0]] - origin - offset[j] - base) / period)
                cycle[here] = start + np.arange(len(here))
        phase[k] = base

    # one linear fit of every edge, one offset for each type and slot that holds an edge
    slot = np.mod(cycle, slots).astype(int)
    used = sorted({(int(j), int(m)) for j, m in zip(kind, slot)})
    columns = [((kind == j) & (slot == m)).astype(float) for j, m in used]
    columns += [(segment == k).astype(float) for k in range(1, len(segments))]
    columns.append(cycle)
    if tau is not None:
        columns.append(np.exp(-(times - origin) / tau))
    matrix = np.column_stack(columns)
    target = times - origin
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("phase fit is singular: too few edges for its unknowns")
    residual = target - matrix @ solution
    worst = float(np.abs(residual).max())
    if worst > period / 8:
        raise MeasureError(f"an edge lies {worst * 1e12:.1f} ps off the fitted phase, "
                           "so the ring did not move as a whole")

    count = len(used)
    slot_offsets = dict(zip(used, solution[:count]))
    offsets = np.array([np.mean([value for (j, _), value in slot_offsets.items() if j == k])
                        for k in range(len(names))])
    phases = np.concatenate([[0.0], solution[count:count + len(segments) - 1]])
    fitted_period = float(solution[count + len(segments) - 1])
    drift = float(solution[-1]) if tau is not None else 0.0
    if fitted_period <= 0:
        raise MeasureError("fitted period is not positive")

    def predict(name, segment_index, near):
        """Edge of that type in that segment's phase nearest to the time `near`."""
        j = names.index(name)
        base = origin + offsets[j] + phases[segment_index]
        number = round((near - base) / fitted_period)
        if (j, number % slots) in slot_offsets:
            base += slot_offsets[(j, number % slots)] - offsets[j]
        when = base + number * fitted_period
        if tau is not None:
            for _ in range(3):
                when = base + number * fitted_period + drift * math.exp(-(when - origin) / tau)
        return when

    return dict(period=fitted_period, steps=np.diff(phases), phases=phases,
                offsets=dict(zip(names, offsets)), drift=drift, origin=origin,
                rms=float(np.sqrt(np.mean(residual ** 2))), worst=worst, edges=len(times),
                segments=[int(np.sum(segment == k)) for k in range(len(segments))],
                segment_rms=[float(np.sqrt(np.mean(residual[segment == k] ** 2)))
                             for k in range(len(segments))],
                predict=predict)


def settling_time_constant(edges, taus, period=None):
    """tau of the single exponential that best fits the period's settling, and its fit."""
    best = None
    for tau in taus:
        try:
            fit = phase_fit(edges, period=period, tau=tau)
        except MeasureError:
            continue
        if best is None or fit["rms"] < best[1]["rms"]:
            best = (float(tau), fit)
    if best is None:
        raise MeasureError("no settling time constant fits the edges")
    return best


# detector null

def pump_null(delays, charges):
    """Reference delay of zero net charge from a line through (delay, charge) points.

    The charge falls as the reference comes later, so a slope that is not negative
    means the sweep did not cross the detector's linear range, and raises.
    """
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape:
        raise MeasureError("delays and charges must be equal-length lists")
    if len(delays) < 2:
        raise MeasureError(f"{len(delays)} points, at least 2 are needed for the null")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a delay or a charge is not finite")
    span = delays.max() - delays.min()
    if span <= 0:
        raise MeasureError("the delays do not spread")
    slope, intercept = np.polyfit(delays, charges, 1)
    if slope >= 0:
        raise MeasureError(f"net charge rises with the reference delay ({slope:.4g} C/s)")
    residual = charges - (slope * delays + intercept)
    null = -intercept / slope
    return dict(null=float(null), slope=float(slope),
                rms=float(np.sqrt(np.mean(residual ** 2))),
                inside=bool(delays.min() - span / 2 <= null <= delays.max() + span / 2))


def bracketed_null(delays, charges):
    """Delay of zero charge between the two points of opposite charge nearest it.

    Linear interpolation between the bracketing pair follows a pump whose charge bends
    over the points, where a line through all of them would not.
    """
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape:
        raise MeasureError("delays and charges must be equal-length lists")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a delay or a charge is not finite")
    order = np.argsort(delays)
    delays, charges = delays[order], charges[order]
    pairs = [k for k in range(len(delays) - 1)
             if charges[k] >= 0 > charges[k + 1] and delays[k + 1] > delays[k]]
    if not pairs:
        raise MeasureError("no two points of opposite charge bracket the null")
    k = min(pairs, key=lambda k: abs(charges[k]) + abs(charges[k + 1]))
    return float(delays[k] + charges[k] * (delays[k + 1] - delays[k])
                 / (charges[k] - charges[k + 1]))


# injection gain and offset

def injection_gain(misalignments, steps, minimum_span=5e-12):
    """Phase step over misalignment: the slope of a line through (misalignment, step)."""
    misalignments = np.asarray(misalignments, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if misalignments.ndim != 1 or misalignments.shape != steps.shape:
        raise MeasureError("misalignments and steps must be equal-length lists")
    if len(steps) < 2:
        raise MeasureError(f"{len(steps)} steps, at least 2 are needed for a gain")
    if not (np.all(np.isfinite(misalignments)) and np.all(np.isfinite(steps))):
        raise MeasureError("a misalignment or a step is not finite")
    span = misalignments.max() - misalignments.min()
    if span < minimum_span:
        raise MeasureError(f"misalignments span {span * 1e12:.2f} ps, under "
                           f"{minimum_span * 1e12:.2f} ps")
    slope, _ = np.polyfit(misalignments, steps, 1)
    return float(slope)


def offset_from_step(step, misalignment, gain, minimum_gain=0.05):
    """Detector error at the injection's neutral point.

    A realignment at misalignment d moves the ring by gain * (d + offset), so the
    offset is step / gain - d. It is positive when the reference is effectively
    later than the ring's edge at the detector's null.
    """
    step = _finite_number(step, "step")
    misalignment = _finite_number(misalignment, "misalignment")
    gain = _finite_number(gain, "gain")
    if gain < minimum_gain:
        raise MeasureError(f"injection gain {gain:.4g} is under {minimum_gain}, no offset follows")
    return step / gain - misalignment


def injection_response(misalignments, steps):
    """Gain and offset of a line step = gain * (misalignment + offset) through the points."""
    gain = injection_gain(misalignments, steps)
    intercept = float(np.mean(np.asarray(steps, dtype=float)
                              - gain * np.asarray(misalignments, dtype=float)))
    return gain, offset_from_step(intercept, 0.0, gain)


def response_bend(misalignments, steps):
    """Step of the middle point above the chord through the outermost two.

    With more than three points the middle one is the point nearest the chord's middle.
    """
    misalignments = np.asarray(misalignments, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if misalignments.ndim != 1 or misalignments.shape != steps.shape:
        raise MeasureError("misalignments and steps must be equal-length lists")
    if len(steps) < 3:
        raise MeasureError(f"{len(steps)} steps, at least 3 are needed for a bend")
    if not (np.all(np.isfinite(misalignments)) and np.all(np.isfinite(steps))):
        raise MeasureError("a misalignment or a step is not finite")
    order = np.argsort(misalignments)
    misalignments, steps = misalignments[order], steps[order]
    low, high = misalignments[0], misalignments[-1]
    if not (low < misalignments[1:-1].min() and misalignments[1:-1].max() < high):
        raise MeasureError("the middle points do not lie strictly between the outer two")
    inner = 1 + int(np.argmin(np.abs(misalignments[1:-1] - (low + high) / 2)))
    chord = steps[0] + (steps[-1] - steps[0]) * (misalignments[inner] - low) / (high - low)
    return float(steps[inner] - chord)


# select window

def _nearest(edges, when, what):
    edges = _times(edges, what)
    return float(edges[np.argmin(np.abs(edges - when))])


def _next(edges, after, what):
    edges = _times(edges, what)
    later = edges[edges > after]
    if not len(later):
        raise MeasureError(f"no {what} after {after:g} s")
    return float(later[0])


def window_margins(select_rise, select_fall, reference_rises, feedback_rises, feedback_falls,
                   opposite_rises):
    """Rise and fall margins of one select window at the mux.

    The injected edge is the reference and feedback rising edge nearest the window's
    middle; the rise margin is the earlier of the two less the select's rise. The
    fall margin is the earlier of the next feedback fall and opposite-side rise less
    the select's fall. Both are positive when the window is safe.
    """
    select_rise = _finite_number(select_rise, "select rise")
    select_fall = _finite_number(select_fall, "select fall")
    if not select_rise < select_fall:
        raise MeasureError("select falls before it rises")
    middle = (select_rise + select_fall) / 2
    reference = _nearest(reference_rises, middle, "reference rising edges")
    feedback = _nearest(feedback_rises, middle, "feedback rising edges")
    injected = min(reference, feedback)
    following = min(_next(feedback_falls, feedback, "feedback falling edge"),
                    _next(opposite_rises, feedback, "opposite rising edge"))
    return dict(rise=injected - select_rise, fall=following - select_fall,
                injected=injected, following=following)


def reference_in_window(quarters, reference_rises):
    """Whether the reference rise nearest the window lies inside every quarter's select window.

    quarters holds the (rise, fall) times of each enabled quarter's select node. A
    reference edge outside a window never reaches the ring through that mux, so a
    realignment with it moves the ring by the window's closing, not by the misalignment.
    """
    if not len(quarters):
        raise MeasureError("no select window to hold the reference edge")
    checked = []
    for k, (rise, fall) in enumerate(quarters):
        rise = _finite_number(rise, f"select rise of quarter {k}")
        fall = _finite_number(fall, f"select fall of quarter {k}")
        if not rise < fall:
            raise MeasureError(f"select of quarter {k} falls before it rises")
        checked.append((rise, fall))
    middle = (min(rise for rise, _ in checked) + max(fall for _, fall in checked)) / 2
    reference = _nearest(reference_rises, middle, "reference rising edges")
    return all(rise < reference < fall for rise, fall in checked)


# feedback edge

def feedback_edge(feedback_rises, rises, falls, count=3):
    """Direction of the divider's input edge that the last `count` feedback rises follow,
    and their mean lag behind it.

    Each feedback rise is paired with the latest input edge before it, rising or
    falling. The pairs must all name one direction, since a divider that passes
    different edges in different cycles gives no edge to plan from.
    """
    feedback = _times(feedback_rises, "feedback rising edges")
    rises = _times(rises, "input rising edges")
    falls = _times(falls, "input falling edges")
    if not (isinstance(count, int) and count >= 1):
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    pairs = []
    for when in feedback:
        rise = rises[rises < when]
        fall = falls[falls < when]
        if len(rise) and len(fall):
            pairs.append(("rise", when - rise[-1]) if rise[-1] > fall[-1]
                         else ("fall", when - fall[-1]))
    if len(pairs) < count:
        raise MeasureError(f"{len(pairs)} feedback rises follow input edges of both "
                           f"directions, {count} are needed")
    kinds = {kind for kind, _ in pairs[-count:]}
    if len(kinds) != 1:
        raise MeasureError("the feedback rises follow input edges of both directions")
    return kinds.pop(), float(np.mean([lag for _, lag in pairs[-count:]]))


def unfollowed_edges(edges, feedback_rises, lag, tolerance, span):
    """Planned edges that no feedback rise follows, within `span`, at `lag` +- `tolerance`."""
    edges = _times(edges, "planned edges", minimum=0)
    feedback = _times(feedback_rises, "feedback rising edges", minimum=0)
    lag = _finite_number(lag, "lag")
    tolerance = _finite_number(tolerance, "tolerance")
    span = _finite_number(span, "span")
    missed = []
    for when in edges:
        later = feedback[(feedback > when) & (feedback < when + span)]
        if not len(later) or abs(later[0] - when - lag) > tolerance:
            missed.append(float(when))
    return missed


# ngspice binary raw files

def last_point(path):
    """Names and values of every vector at the last point of a real binary raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        first = [line.strip().lower() for line in header].index("variables:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    names = []
    for line in header[first:first + count]:
        parts = line.split()
        if len(parts) < 3:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append(parts[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable lines, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) < 8 * count * points:
        raise MeasureError(f"{path} is truncated: {len(body)} bytes for {points} points")
    row = np.frombuffer(body, dtype="<f8", count=count, offset=8 * count * (points - 1))
    if not np.all(np.isfinite(row)):
        raise MeasureError(f"{path}: the last point holds a value that is not finite")
    return dict(zip(names, row.tolist()))
