import numpy as np


class JitterError(ValueError):
    pass


def _checked(time, error):
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape:
        raise JitterError("time and error must be one-dimensional and of equal length")
    if time.size < 16:
        raise JitterError("too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise JitterError("record holds a value that is not finite")
    step = np.diff(time)
    spacing = (time[-1] - time[0]) / (time.size - 1)
    if spacing <= 0 or np.max(np.abs(step - spacing)) > 1e-6 * spacing:
        raise JitterError("time must be uniformly spaced and increasing")
    return time, error, spacing


def phase_spectrum(time, error):
    """One-sided PSD of the time error (s^2/Hz) with a Hann window.

    A constant and a linear trend are removed first, because a mean frequency
    offset is not jitter.
    """
    time, error, spacing = _checked(time, error)
    trend = np.polyfit(time - time[0], error, 1)
    residual = error - np.polyval(trend, time - time[0])
    window = np.hanning(residual.size)
    spectrum = np.fft.rfft(residual * window)
    psd = 2.0 * spacing * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    psd[0] /= 2.0
    if residual.size % 2 == 0:
        psd[-1] /= 2.0
    frequency = np.fft.rfftfreq(residual.size, spacing)
    return frequency, psd


def integrated_jitter(time, error, f_low=10e3, f_high=100e6):
    """Rms jitter (s) of the time error between f_low and f_high.

    The record must hold at least four periods of f_low and be sampled at
    more than twice f_high.
    """
    if not (0 < f_low < f_high):
        raise JitterError(f"band must satisfy 0 < f_low < f_high, not {f_low}, {f_high}")
    time, error, spacing = _checked(time, error)
    duration = spacing * time.size
    if duration < 4.0 / f_low:
        raise JitterError(f"record of {duration:.3g} s is too short for {f_low:.3g} Hz")
    if 0.5 / spacing <= f_high:
        raise JitterError(f"sampling at {1 / spacing:.3g} Hz does not reach {f_high:.3g} Hz")

    frequency, psd = phase_spectrum(time, error)
    resolution = frequency[1]
    band = (frequency >= f_low) & (frequency <= f_high)
    return float(np.sqrt(np.sum(psd[band]) * resolution))
