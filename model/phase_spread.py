from pathlib import Path

import numpy as np

MIN_CYCLES = 4
PERIOD_TOLERANCE = 0.002  # a core off by this much is not locked to the others
EDGE_SCATTER_DEG = 20.0  # edges of one core that scatter more than this are not one phase


class SpreadError(ValueError):
    pass


def wrapped(degrees):
    """Angles folded into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def _checked(time, signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise SpreadError("time must be one-dimensional with at least three points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SpreadError("time must be finite and increasing")
    if len(signals) < 2:
        raise SpreadError(f"need two or more cores, got {len(signals)}")
    checked = []
    for index, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise SpreadError(f"core {index} has {signal.shape} points against time's {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise SpreadError(f"core {index} holds a value that is not finite")
        checked.append(signal)
    return time, checked


def crossings(time, signal, edge):
    """Times at which signal passes zero, rising or falling, by linear interpolation."""
    above = signal > 0
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def _period(edges, core):
    if edges.size < MIN_CYCLES + 1:
        raise SpreadError(f"core {core} has {edges.size} rising crossings, fewer than {MIN_CYCLES + 1}")
    slope, _ = np.polyfit(np.arange(edges.size), edges, 1)
    if slope <= 0:
        raise SpreadError(f"core {core} has no period")
    return slope


def _circular_mean(degrees, core):
    vectors = np.exp(1j * np.radians(degrees))
    length = abs(np.mean(vectors))
    # mean resultant length against the circular standard deviation
    scatter = np.degrees(np.sqrt(-2.0 * np.log(min(max(length, 1e-300), 1.0))))
    if scatter > EDGE_SCATTER_DEG:
        raise SpreadError(f"the edges of core {core} scatter by {scatter:.1f} deg, so it has no one phase")
    return float(np.degrees(np.angle(np.mean(vectors))))


def core_phases(time, signals, start=None, stop=None):
    """Phase (deg, a lead positive) of each core's differential signal against core 0, and the
    period (s).

    The rising and the falling zero crossings in [start, stop] give a phase each, and the two are
    averaged, so a small offset in one core's signal moves its two edges apart and not its phase.
    """
    time, signals = _checked(time, signals)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise SpreadError("the window holds fewer than three points")
    time = time[inside]
    signals = [signal[inside] for signal in signals]

    rises = [crossings(time, signal, "rise") for signal in signals]
    falls = [crossings(time, signal, "fall") for signal in signals]
    period = _period(rises[0], 0)
    for core in range(1, len(signals)):
        own = _period(rises[core], core)
        if abs(own / period - 1) > PERIOD_TOLERANCE:
            raise SpreadError(f"core {core} runs with a period {own / period:.4f} times core 0's")
    for core, edges in enumerate(falls):
        if edges.size < MIN_CYCLES:
            raise SpreadError(f"core {core} has {edges.size} falling crossings, fewer than {MIN_CYCLES}")

    # an earlier edge is a lead, so time counts against the phase
    origin = rises[0][0]
    phases = []
    for core in range(len(signals)):
        rising = _circular_mean(-360.0 * (rises[core] - origin) / period, core)
        falling = _circular_mean(-360.0 * (falls[core] - origin) / period + 180.0, core)
        phases.append(rising + float(wrapped(falling - rising)) / 2)
    phases = wrapped(np.array(phases) - phases[0])
    return phases, period


def phase_spread(time, signals, nominal_deg=None, start=None, stop=None):
    """Largest phase difference (deg) between any two cores after their nominal relation.

    nominal_deg holds each core's phase in the wanted mode (zeros when omitted). Returns
    (spread, residuals, pair), with residuals the phase of each core less its nominal, against
    core 0, and pair the two cores that set the spread.
    """
    nominal = np.zeros(len(signals)) if nominal_deg is None else np.asarray(nominal_deg, dtype=float)
    if nominal.shape != (len(signals),) or not np.all(np.isfinite(nominal)):
        raise SpreadError(f"need a finite nominal phase for each of the {len(signals)} cores")
    phases, _ = core_phases(time, signals, start, stop)
    residuals = wrapped(phases - (nominal - nominal[0]))
    spread, pair = -1.0, (0, 0)
    for first in range(len(residuals)):
        for second in range(first + 1, len(residuals)):
            difference = abs(float(wrapped(residuals[second] - residuals[first])))
            if difference > spread:
                spread, pair = difference, (first, second)
    return spread, residuals, pair


def read_wrdata(path, names):
    """time and the named columns of an ngspice wrdata file (single scale, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise SpreadError(f"{path} holds no data")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise SpreadError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SpreadError(f"{path}: rows do not match the {len(header)} names")
    if header[0] != "time":
        raise SpreadError(f"{path}: the first column is {header[0]}, not time")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise SpreadError(f"{path} has no column {name}")
        columns.append(data[:, header.index(name.lower())])
    return data[:, 0], columns
