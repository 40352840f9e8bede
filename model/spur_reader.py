"""Spurs of an oscillator from the times of its rising edges."""

import numpy as np

MIN_EDGES = 16
PERIOD_SPREAD = 0.1   # a period further than this from the mean means a lost or extra edge


class SpurError(ValueError):
    pass


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise SpurError("edge times must be one-dimensional")
    if edges.size < MIN_EDGES:
        raise SpurError(f"{edges.size} edges, at least {MIN_EDGES} needed")
    if not np.all(np.isfinite(edges)):
        raise SpurError("an edge time is not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise SpurError("edge times must increase")
    mean = np.mean(periods)
    if np.any(np.abs(periods / mean - 1) > PERIOD_SPREAD):
        raise SpurError("a period is off the mean by more than "
                        f"{PERIOD_SPREAD:.0%}: an edge is missing or doubled")
    return edges


def excess_phase(edges):
    """Phase (rad) of each edge against the straight-line fit of the edge times, positive for
    an early edge, and the mean frequency (Hz)."""
    edges = _edges(edges)
    index = np.arange(edges.size)
    period, first = np.polyfit(index, edges, 1)
    phase = -2 * np.pi * (edges - (first + period * index)) / period
    return phase, 1.0 / period


def phase_spectrum(edges, start, stop, f_high, oversample=4, order=2):
    """Peak phase (rad) of the edges inside [start, stop) at steps of 1/(oversample (stop - start))
    up to f_high.

    The phase less its polynomial trend (quadratic unless order is 3) is weighted by a Hann
    window and transformed at each frequency. From 2/(stop - start) up a tone reads within 0.7 dB
    of its amplitude, also between the steps. Below that the trend takes up part of a tone, which
    can then read up to 10 dB low. The edges stand in for uniform samples, which holds for a
    carrier far above f_high. Returns the frequencies (Hz), the amplitudes, the mean frequency
    (Hz) and its change from start to stop (Hz), read from the trend."""
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise SpurError(f"bad window {start} to {stop}")
    edges = _edges(edges)
    if edges[0] > start or edges[-1] < stop - 2 * np.mean(np.diff(edges)):
        raise SpurError("the edges do not cover the window")
    inside = edges[(edges >= start) & (edges < stop)]
    phase, carrier = excess_phase(inside)

    span = stop - start
    count = int(np.floor(f_high * span * oversample * (1 + 1e-9)))
    if count < oversample:
        raise SpurError("the window is too short for any tone up to f_high")
    if f_high > 0.25 * carrier:
        raise SpurError("f_high must stay below a quarter of the carrier")
    frequencies = np.arange(1, count + 1) / (oversample * span)

    # DETREND
    if order not in (2, 3):
        raise SpurError(f"trend order {order}, 2 or 3 expected")
    u = (inside - start) / span
    trend = np.polyfit(u, phase, order)
    residual = phase - np.polyval(trend, u)
    slope = np.polyder(trend)
    drift = (np.polyval(slope, 1.0) - np.polyval(slope, 0.0)) / (2 * np.pi * span)

    # WINDOWED TRANSFORM
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * u)
    turns = np.outer(frequencies, inside - start)
    sums = np.exp(-2j * np.pi * turns) @ (weights * residual)
    amplitudes = 2 * np.abs(sums) / np.sum(weights)
    return frequencies, amplitudes, carrier, drift


def dbc(amplitude):
    """Level of each sideband of a small phase modulation of this peak (rad)."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(~np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise SpurError("a phase amplitude is negative or not finite")
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / 2)


def worst_spur(edges, start, stop, band=(10e6, 200e6), order=2):
    """Largest spur (dBc) in the band and its offset (Hz), with the fit's other figures.

    The window must be at least 1/band[0] long, so that the band's lower edge is resolved. Tones
    below accurate_from_hz in the result can read low (see phase_spectrum)."""
    low, high = band
    if not 0 < low < high:
        raise SpurError(f"bad band {band}")
    if (stop - start) * low < 1 - 1e-9:
        raise SpurError(f"a window of {(stop - start) * 1e9:.1f} ns does not resolve "
                        f"{low / 1e6:g} MHz")
    frequencies, amplitudes, carrier, drift = phase_spectrum(edges, start, stop, high, order=order)
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    levels = dbc(amplitudes[inside])
    worst = int(np.argmax(levels))
    return {"dbc": float(levels[worst]), "offset_hz": float(frequencies[inside][worst]),
            "accurate_from_hz": 2 / (stop - start),
            "frequencies": frequencies[inside], "levels": levels,
            "carrier_hz": carrier, "drift_hz": drift}


def level_at(result, offset_hz):
    """Level (dBc) that worst_spur read at one offset of its grid."""
    frequencies = result["frequencies"]
    index = int(np.argmin(np.abs(frequencies - offset_hz)))
    if abs(frequencies[index] - offset_hz) > 1e-6 * offset_hz:
        raise SpurError(f"{offset_hz / 1e6:g} MHz is not on the window's grid")
    return float(result["levels"][index])
