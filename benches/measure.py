"""Waveform measurements"""
import math
import os

import numpy as np

MIN_EDGES = 3
EDGES = ("rise", "fall", "both")


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file, with or without its header line and with
    one shared time column or a time column per vector.

    Returns (time, {name: values}). Without a header the names come from
    `names`, or are the column positions 0, 1, ... when `names` is None.
    Every fault in the file raises ValueError.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    # split off the header line
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise ValueError(f"{path}: empty file")
    header = None
    tokens = lines[first].split()
    numeric = [_is_number(token) for token in tokens]
    if not any(numeric):
        header = tokens
        body = lines[first + 1:]
    elif all(numeric):
        body = lines[first:]
    else:
        raise ValueError(f"{path}: line {first + 1} is not understood: {lines[first]!r}")

    # parse the numbers
    if not any(line.strip() for line in body):
        raise ValueError(f"{path}: no data rows")
    # comments=None makes a stray '#' line an error instead of being skipped.
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    rows, columns = data.shape
    if rows < 2:
        raise ValueError(f"{path}: only {rows} data row")
    if columns < 2:
        raise ValueError(f"{path}: {columns} column, a scale and a vector are needed")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: data row {row + 1} holds a NaN or infinite value")
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")

    # decide between one scale and a scale per vector
    if header is not None:
        pairwise = (columns > 2 and columns % 2 == 0
                    and all(name.lower() == header[0].lower() for name in header[0::2]))
        found = header[1::2] if pairwise else header[1:]
    elif names is not None:
        if columns == len(names) + 1:
            pairwise = False
        elif columns == 2 * len(names):
            pairwise = True
        else:
            raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")
        found = list(names)
    else:
        pairwise = (columns > 2 and columns % 2 == 0
                    and all(np.array_equal(data[:, 0], data[:, k]) for k in range(2, columns, 2)))
        found = list(range(columns // 2 if pairwise else columns - 1))

    # check the scale
    time = data[:, 0]
    if pairwise:
        for k in range(2, columns, 2):
            if not np.array_equal(time, data[:, k]):
                raise ValueError(f"{path}: scale column {k + 1} differs from column 1")
        values = [data[:, k] for k in range(1, columns, 2)]
    else:
        values = [data[:, k] for k in range(1, columns)]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}: time does not increase at data row {row + 1}")

    # pick the requested vectors, matching names without regard to case
    vectors = {}
    for name, column in zip(found, values):
        vectors.setdefault(_key(name), column)
    if names is None:
        names = list(dict.fromkeys(found))
    elif len(set(map(_key, names))) != len(names):
        raise ValueError(f"{path}: names repeat: {names}")
    missing = [name for name in names if _key(name) not in vectors]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(map(str, missing))}")
    return time, {name: vectors[_key(name)] for name in names}


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Times at which v crosses level, interpolated between samples.

    With hysteresis h an edge counts only once v has gone from below
    level - h/2 to above level + h/2 (or back), and its time is the last
    crossing of level on the way.
    """
    t, v = _trace(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not math.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis {hysteresis} must be zero or positive")

    # find every raw crossing of level
    high = v >= level
    rise_at = np.flatnonzero(~high[:-1] & high[1:]) + 1
    fall_at = np.flatnonzero(high[:-1] & ~high[1:]) + 1

    # track the hysteresis state, holding it between the thresholds
    if hysteresis > 0:
        upper = v >= level + hysteresis / 2
        lower = v < level - hysteresis / 2
    else:
        upper, lower = high, ~high
    state = np.where(upper, 1, np.where(lower, -1, 0))
    state = state[np.maximum.accumulate(np.where(state != 0, np.arange(state.size), 0))]
    change = np.flatnonzero(state[1:] != state[:-1]) + 1
    armed = state[change - 1] != 0
    rising = change[armed & (state[change] == 1)]
    falling = change[armed & (state[change] == -1)]

    # time the last raw crossing before each state change
    times = []
    if edge in ("rise", "both"):
        times.append(_interpolate(t, v, level, rise_at[np.searchsorted(rise_at, rising, "right") - 1]))
    if edge in ("fall", "both"):
        times.append(_interpolate(t, v, level, fall_at[np.searchsorted(fall_at, falling, "right") - 1]))
    return np.sort(np.concatenate(times))


def rise_time(t, v, swing, after=None, low=0.2, high=0.8):
    """Time from low to high of swing on the last rising edge of v (after
    `after`, when given): the last crossing of the high level and the last
    crossing of the low level before it."""
    ups = crossings(t, v, high * swing, "rise")
    if after is not None:
        ups = ups[ups > after]
    if ups.size == 0:
        raise ValueError(f"no rising edge through {high * swing:.3g} V")
    starts = crossings(t, v, low * swing, "rise")
    starts = starts[starts < ups[-1]]
    if starts.size == 0:
        raise ValueError(f"no rising crossing of {low * swing:.3g} V before the last edge")
    return float(ups[-1] - starts[-1])


def frequency(t, v, level, hysteresis=0.0, start=None, stop=None):
    """Mean frequency in Hz from the rising crossings inside [start, stop]."""
    edges = _window(crossings(t, v, level, "rise", hysteresis), t, start, stop)
    _enough(edges, "rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, vp, vn, hysteresis=0.0, start=None, stop=None):
    """Share in percent of whole cycles during which vp - vn is positive."""
    t = np.asarray(t, dtype=float)
    difference = _differential((vp, vn), t)
    rises = _window(crossings(t, difference, 0.0, "rise", hysteresis), t, start, stop)
    falls = _window(crossings(t, difference, 0.0, "fall", hysteresis), t, start, stop)
    _enough(rises, "rising crossings")

    # pair each cycle with its falling edge
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falling crossings in {rises.size - 1} cycles")
    high = falls - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def phase_deg(t, a, b, period, hysteresis=0.0, start=None, stop=None):
    """Delay of b's rising zero crossings after a's, in degrees of period,
    wrapped to (-180, 180]. A positive value means b lags a.

    a and b are differential signals, each an array or a (p, n) tuple.
    """
    t = np.asarray(t, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    edges_a = _window(crossings(t, _differential(a, t), 0.0, "rise", hysteresis), t, start, stop)
    edges_b = _window(crossings(t, _differential(b, t), 0.0, "rise", hysteresis), t, start, stop)
    _enough(edges_a, "rising crossings of a")
    _enough(edges_b, "rising crossings of b")

    # measure each b edge from the nearest a edge
    index = np.clip(np.searchsorted(edges_a, edges_b), 1, edges_a.size - 1)
    before, after = edges_a[index - 1], edges_a[index]
    nearest = np.where(edges_b - before <= after - edges_b, before, after)
    angles = np.radians(360.0 * (edges_b - nearest) / period)

    # average on the circle
    # A plain mean of edges on both sides of 180 degrees would cancel to 0. Raise when the
    # edges scatter over the cycle, because a and b then run at different rates.
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise ValueError("edges of b scatter over the cycle of a")
    return _wrap(math.degrees(np.angle(mean)))


def quadrature_error_deg(t, i, q, period, hysteresis=0.0, start=None, stop=None):
    """Departure in degrees of q's lag behind i from a quarter period, as a
    magnitude up to 180. A q that leads i by a quarter period reads 180."""
    return abs(_wrap(phase_deg(t, i, q, period, hysteresis, start, stop) - 90.0))


def phase_errors(t_ref_edges, t_fb_edges, cycles=20):
    """Signed t_fb - t_ref in s for the last `cycles` reference edges, each
    paired with the one feedback edge within half a reference period.
    Positive when fdiv lags ref.
    """
    reference = _edges(t_ref_edges, "reference")
    feedback = _edges(t_fb_edges, "feedback")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise ValueError(f"cycles {cycles} must be a positive integer")
    if reference.size < max(cycles, 2):
        raise ValueError(f"{reference.size} reference edges, {max(cycles, 2)} needed")
    if feedback.size == 0:
        raise ValueError("no feedback edges")

    # take the reference period from the window and the edge before it
    used = reference[-cycles:]
    period = np.median(np.diff(reference[-(cycles + 1):]))

    # require exactly one feedback edge within half a period of each reference edge
    first = np.searchsorted(feedback, used - period / 2, "left")
    last = np.searchsorted(feedback, used + period / 2, "right")
    count = last - first
    if np.any(count != 1):
        k = int(np.argmax(count != 1))
        raise ValueError(f"reference edge at {used[k]:.6e} s has {count[k]} feedback edges "
                         f"within half a period")
    return feedback[first] - used


def lock_error(t_ref_edges, t_fb_edges, cycles=20):
    """Largest |t_fb - t_ref| in s over the last `cycles` reference edges."""
    return float(np.max(np.abs(phase_errors(t_ref_edges, t_fb_edges, cycles))))


def average_power(t, supplies, start=None, stop=None):
    """Time-averaged power in W delivered by the supplies over [start, stop].

    Each supply is (voltage, current) with ngspice's sign, so a source that
    delivers power has a negative current. The voltage can be a constant.
    """
    t = np.asarray(t, dtype=float)
    if len(supplies) == 0:
        raise ValueError("no supplies")
    power = np.zeros_like(t)
    for number, supply in enumerate(supplies):
        if len(supply) != 2:
            raise ValueError(f"supply {number} is not a (voltage, current) pair")
        voltage, current = supply
        current = np.asarray(current, dtype=float)
        _, current = _trace(t, current)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        if not np.all(np.isfinite(voltage)):
            raise ValueError(f"supply {number} voltage holds a NaN or infinite value")
        power -= voltage * current

    # clip to the window, interpolating at its ends
    begin = t[0] if start is None else start
    end = t[-1] if stop is None else stop
    _window_bounds(t, begin, end)
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, power)], power[inside], [np.interp(end, t, power)]))

    # integrate over unequal steps
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (end - begin))


def overlap_fraction(bands):
    """Smallest overlap of adjacent bands over the spacing of their centres.

    bands is a list of (fmin, fmax) in band code order. A negative result
    means a gap and is returned as it is.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError("bands must be (fmin, fmax) pairs")
    if bands.shape[0] < 2:
        raise ValueError(f"{bands.shape[0]} band, at least 2 needed")
    if not np.all(np.isfinite(bands)):
        raise ValueError("a band edge is NaN or infinite")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(low >= high):
        k = int(np.argmax(low >= high))
        raise ValueError(f"band {k} has fmin {low[k]} not below fmax {high[k]}")

    # require the centres to move one way with the code
    centres = (low + high) / 2
    spacing = np.diff(centres)
    if not (np.all(spacing > 0) or np.all(spacing < 0)):
        raise ValueError("band centres are not monotonic in band code")

    # compare each adjacent pair
    overlap = np.minimum(high[1:], high[:-1]) - np.maximum(low[1:], low[:-1])
    return float(np.min(overlap / np.abs(spacing)))


def worst(values, kind="min"):
    """Worst of a list of figures: the smallest for kind min, the largest for max."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be min or max, not {kind!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if np.any(np.isnan(values)):
        raise ValueError("a value is NaN")
    return float(values.min() if kind == "min" else values.max())


def farthest(values, centre):
    """The value farthest from centre, the first of equals."""
    if not math.isfinite(centre):
        raise ValueError(f"centre {centre} is not finite")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is NaN or infinite")
    return float(values[np.argmax(np.abs(values - centre))])


def _key(name):
    return name.lower() if isinstance(name, str) else name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time {t.shape} and values {v.shape} do not match")
    if t.size < 2:
        raise ValueError(f"{t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a sample is NaN or infinite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _differential(signal, t):
    if isinstance(signal, tuple):
        if len(signal) != 2:
            raise ValueError("a differential signal is a (p, n) pair")
        positive, negative = (np.broadcast_to(np.asarray(x, dtype=float), np.shape(t)) for x in signal)
        return positive - negative
    return np.asarray(signal, dtype=float)


def _interpolate(t, v, level, index):
    t0, t1 = t[index - 1], t[index]
    v0, v1 = v[index - 1], v[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window_bounds(t, start, stop):
    if start < t[0] or stop > t[-1] or start >= stop:
        raise ValueError(f"window {start:.6e} to {stop:.6e} s is not inside the trace "
                         f"{t[0]:.6e} to {t[-1]:.6e} s")


def _window(edges, t, start, stop):
    begin = t[0] if start is None else start
    end = t[-1] if stop is None else stop
    _window_bounds(np.asarray(t, dtype=float), begin, end)
    return edges[(edges >= begin) & (edges <= end)]


def _enough(edges, what):
    if edges.size < MIN_EDGES:
        raise ValueError(f"{edges.size} {what} in the window, {MIN_EDGES} needed")


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"a {what} edge is NaN or infinite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} edges do not increase")
    return edges


def _wrap(degrees):
    return degrees - 360.0 * math.ceil((degrees - 180.0) / 360.0)
