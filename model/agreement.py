import numpy as np

import loop_core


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


def replay(parameters, logic, codes, captured, size, error_s, offset_hz=0.0, reference_s=None):
    """Phase error (ps) of the model's DCO and divider driven in open loop by a run's own codes.

    codes[k] is the code of comparison k and captured the codes already on
    their way at comparison 0, as in loop_core.simulate, which runs them in
    place of its TDC. Codes from size - 1 - latency on reach the logic after
    the last cycle, so they are not needed.
    """
    codes, captured = tdc_codes(codes), tdc_codes(captured)
    needed = size - 1 - parameters.latency
    if codes.size < needed:
        raise AgreementError(f"{codes.size} codes for {size} cycles, {needed} needed")
    if len(captured) >= parameters.latency:
        raise AgreementError(f"{len(captured)} captured codes, at most {parameters.latency - 1}")
    reference = np.zeros(size) if reference_s is None else np.asarray(reference_s, dtype=float)[:size]
    if reference.size != size or not np.all(np.isfinite(reference)):
        raise AgreementError("the reference edges do not cover the cycles")

    # unused codes after the last one that reaches the logic
    padded = np.concatenate([codes[:needed], np.ones(max(size - 1 - needed, 0), dtype=int)])
    run = loop_core.simulate(parameters, size - 1, logic, error_s=error_s, offset_hz=offset_hz,
                             captured=[int(code) for code in captured], forced_codes=padded)
    return (run["x"] - reference) * 1e12


def tdc_codes(values):
    codes = np.asarray(values)
    if codes.ndim != 1 or (codes.size and not np.issubdtype(codes.dtype, np.integer)):
        raise AgreementError(f"the codes are not a list of integers: {values!r}")
    if np.any(codes % 2 == 0) or np.any(codes < -7) or np.any(codes > 9):
        raise AgreementError(f"codes outside the TDC's odd codes -7 to 9: {codes.tolist()}")
    return codes.astype(int)
