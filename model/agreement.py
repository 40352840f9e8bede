import numpy as np


class AgreementError(ValueError):
    pass


def compare(model_trajectory, measured_trajectory, held_trajectory):
    """Largest difference between model and measurement, in percent of the loop's own correction.

    The three trajectories are the same quantity a reference cycle (phase
    error in ps) over the same cycles. held_trajectory is the model run from
    the same start and stimulus with the loop held, so model - held is what
    the loop corrected. Dividing by the stimulus instead would let a wrong
    loop gain pass whenever the loop corrects only part of the step.
    """
    arrays = []
    for name, values in (("model", model_trajectory), ("measured", measured_trajectory),
                         ("held", held_trajectory)):
        array = np.asarray(values, dtype=float)
        if array.ndim != 1:
            raise AgreementError(f"the {name} trajectory is not one-dimensional")
        if not np.all(np.isfinite(array)):
            raise AgreementError(f"the {name} trajectory holds a value that is not finite")
        arrays.append(array)
    model, measured, held = arrays
    if not model.shape == measured.shape == held.shape:
        raise AgreementError("trajectories must be of equal length")
    if model.size < 2:
        raise AgreementError("trajectories hold fewer than two cycles")

    correction = np.max(np.abs(model - held))
    if correction == 0:
        raise AgreementError("the model's loop corrects nothing against the held run")
    return float(100.0 * np.max(np.abs(measured - model)) / correction)
