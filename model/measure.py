"""Waveform readers of the product: edges, frequency, counts and settling."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasurementError("too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=0.0, start=None):
    """Mean frequency from rising crossings after start, over whole cycles."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def transition_times(time, value, low, high, edge="rise"):
    """Time from low to high (rise) or from high to low (fall) of each whole transition."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, value, first, edge)
    ends = crossings(time, value, last, edge)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size and not np.any((starts > start) & (starts < later[0])):
            times.append(later[0] - start)
    if not times:
        raise MeasurementError(f"no whole {edge} transition between {low} and {high}")
    return np.array(times)


def cycles_between(fast_edges, slow_edges):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasurementError("fewer than two slow edges")
    counts = np.searchsorted(fast_edges, slow_edges[1:]) - np.searchsorted(fast_edges, slow_edges[:-1])
    return counts.astype(int)


def phase_errors(reference_edges, divider_edges):
    """For each divider edge, its time minus the nearest reference edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasurementError("no edges")
    if reference_edges.size == 1:
        return divider_edges - reference_edges[0]
    index = np.clip(np.searchsorted(reference_edges, divider_edges), 1, reference_edges.size - 1)
    before = reference_edges[index - 1]
    after = reference_edges[index]
    nearest = np.where(divider_edges - before < after - divider_edges, before, after)
    return divider_edges - nearest


def settle_index(codes, bound=1, hold=64):
    """First index from which abs(code) <= bound holds for hold samples and to the end.

    Returns None when the record never settles that way."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes must be a non-empty sequence")
    inside = np.abs(codes) <= bound
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if codes.size - first < hold:
        return None
    return int(first)
