import numpy as np

from measure import MeasurementError

# MODE VECTORS
# Each entry weighs the p-minus-n signals of cores 0 to 3. Core i has its drains on corners i and
# i+1, so in the wanted mode adjacent cores read with opposite signs. Modes 3 and 4 share one
# frequency, and any mix of them is a mode too.
MODES = {
    "in_phase": (1, -1, 1, -1),
    "mode2": (1, 1, 1, 1),
    "mode3": (1, 1, -1, -1),
    "mode4": (1, -1, -1, 1),
}
OTHERS = ("mode2", "mode3", "mode4")
GRID_POINTS = 20000


def _checked(time, cores):
    time = np.asarray(time, dtype=float)
    try:
        cores = np.asarray(cores, dtype=float)
    except ValueError as err:
        raise MeasurementError(f"core signals are not four equal arrays: {err}") from err
    if time.ndim != 1 or time.size < 3:
        raise MeasurementError("time must be one-dimensional with at least three points")
    if cores.shape != (4, time.size):
        raise MeasurementError(f"need four core signals of {time.size} points, got {cores.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(cores))):
        raise MeasurementError("a signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, cores


def project(time, cores):
    """Signal of each mode, scaled so that a pure mode reads the amplitude of one core."""
    time, cores = _checked(time, cores)
    return {name: np.dot(vector, cores) / 4 for name, vector in MODES.items()}


def mode_amplitudes(time, cores, start, stop):
    """Peak amplitude of each mode over [start, stop], as sqrt(2) times its rms about its mean.

    The run's time steps are uneven, so the signals are resampled on an even grid first."""
    time, cores = _checked(time, cores)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run")
    if np.count_nonzero((time >= start) & (time <= stop)) < 10:
        raise MeasurementError("fewer than ten samples in the window")
    grid = np.linspace(start, stop, GRID_POINTS)
    amplitudes = {}
    for name, signal in project(time, cores).items():
        value = np.interp(grid, time, signal)
        amplitudes[name] = float(np.sqrt(2) * np.std(value))
    return amplitudes


def other_mode_db(amplitudes):
    """Strongest other mode against the in-phase mode (dB), and its name.

    Modes 3 and 4 count together as the root sum of their squares, so the answer does not depend
    on how a mix of the two falls on the vectors."""
    missing = [name for name in MODES if name not in amplitudes]
    if missing:
        raise MeasurementError(f"no amplitude for {', '.join(missing)}")
    values = {name: float(amplitudes[name]) for name in MODES}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise MeasurementError(f"amplitudes must be finite and not negative: {values}")
    if values["in_phase"] <= 0:
        raise MeasurementError("the in-phase mode has no amplitude")
    others = {"mode2": values["mode2"], "mode3+4": float(np.hypot(values["mode3"], values["mode4"]))}
    name = max(others, key=others.get)
    if others[name] == 0:
        return -np.inf, name
    return float(20 * np.log10(others[name] / values["in_phase"])), name
