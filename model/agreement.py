import numpy as np


class AgreementError(ValueError):
    pass


def compare(model_trajectory, measured_trajectory):
    """Largest difference between two trajectories, in percent of the model's peak.

    Both are the same quantity a reference cycle (phase error in ps, for
    example) over the same cycles, which the caller picks to hold the
    response's peak.
    """
    model = np.asarray(model_trajectory, dtype=float)
    measured = np.asarray(measured_trajectory, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape:
        raise AgreementError("trajectories must be one-dimensional and of equal length")
    if model.size < 2:
        raise AgreementError("trajectories hold fewer than two cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise AgreementError("trajectory holds a value that is not finite")
    peak = np.max(np.abs(model))
    if peak == 0:
        raise AgreementError("the model's trajectory has no response")
    return float(100.0 * np.max(np.abs(measured - model)) / peak)
