import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_core import PERIOD, DIVIDE, TARGET_HZ, Dco, LoopLogic, simulate  # noqa: E402


def window_count(frequency_hz, window, phase):
    """div_clk edges counted in a window of reference cycles, from a start phase in [0, 1)."""
    return int(np.floor(phase + window * PERIOD * frequency_hz / DIVIDE))


def search(parameters, dco, rng, counter=None):
    """MSB-first search with the neighbour check.

    Returns the kept coarse code, the integrator preset (LSB) and the
    reference cycles used. Every window is counted with fine at 16 units
    from a random phase of div_clk, or by counter(code, window) when given.
    """
    p = parameters
    if counter is None:
        def counter(trial, window):
            return window_count(dco.frequency(trial, 16), window, rng.random())
    code = 0
    cycles = 0

    # BINARY SEARCH
    for bit, window in zip(range(5, -1, -1), p.search_windows):
        trial = code | (1 << bit)
        count = counter(trial, window)
        cycles += p.search_wait + window
        if count < window:
            code = trial
        last, last_error = trial, window - count

    # NEIGHBOUR CHECK
    # A slow last trial is followed by the code above it and a fast one by
    # the code below; an exact count needs no neighbour.
    kept, error = last, last_error
    neighbour = last + 1 if last_error > 0 else last - 1
    if last_error != 0 and neighbour <= 63:
        count = counter(neighbour, p.neighbour_window)
        cycles += p.search_wait + p.neighbour_window
        if abs(p.neighbour_window - count) < abs(last_error):
            kept, error = neighbour, p.neighbour_window - count

    # INTEGRATOR PRESET
    preset = (16 << p.frac_bits) + error * p.count_units
    preset = min(max(preset, p.preset_low), p.preset_high)
    return kept, preset, cycles


def lock_sequence(parameters, seed, restart_sign=None):
    """Reference cycles from reset release to lock, with what happened on the way.

    The restart error is drawn in plus or minus restart_error_ps, or set to
    its full size with the given sign.
    """
    p = parameters
    rng = np.random.default_rng(seed)
    dco = Dco(p)
    cycles = p.start_cycles + p.bias_wait
    result = {"searches": 0, "lock_cycles": None, "slipped": False, "loss": False, "fine_range": None}

    for _ in range(p.searches):
        coarse, preset, used = search(p, dco, rng)
        result["searches"] += 1
        cycles += used + p.restart_cycles
        if restart_sign is None:
            error_ps = p.restart_error_ps * (2.0 * rng.random() - 1.0)
        else:
            error_ps = restart_sign * p.restart_error_ps

        # ACQUISITION AND LOCK COUNT
        # The run goes on for 512 cycles after lock to look for a loss or a slip.
        logic = LoopLogic(p, preset, coarse=coarse)
        first_lock = []

        def done(state, k):
            if state.lock and not first_lock:
                first_lock.append(k)
            if first_lock:
                return k >= first_lock[0] + 512
            return k >= p.acquire_timeout - 1

        run = simulate(p, p.acquire_timeout + 513, logic, error_s=error_ps * 1e-12, stop=done)
        result["slipped"] |= bool(np.any(np.abs(run["x"]) > 0.5 * PERIOD))
        if run["lock_cycle"] is not None:
            after = run["count"][run["lock_cycle"]:]
            result["lock_cycles"] = cycles + run["lock_cycle"]
            result["coarse"] = coarse
            result["fine_range"] = (int(after.min()), int(after.max()))
            result["loss"] = run["loss_cycle"] is not None
            return result
        cycles += run["code"].size
    result["cal_fail_cycles"] = cycles
    return result


def lock_sweep(parameters, steps=11, phases=20):
    """Lock sequences with the target moved across one coarse step in tenths.

    Each position runs with a set of window phases, the first two with the
    full restart error of each sign.
    """
    p = parameters
    results = []
    for position in np.linspace(-0.5, 0.5, steps):
        shifted = dataclasses.replace(p, f16_hz=TARGET_HZ + position * p.coarse_step_hz)
        for phase in range(phases):
            sign = (1.0, -1.0)[phase] if phase < 2 else None
            outcome = lock_sequence(shifted, seed=1000 + phase, restart_sign=sign)
            outcome["position"] = float(position)
            results.append(outcome)
    return results


def carried_counter(parameters, dco, phase, lag=3):
    """Window counts for search() with div_clk's phase carried from window to window.

    phase is div_clk's phase (periods) at the first window's start. After a
    window the counted code runs on for lag cycles (the count's two
    synchroniser flops and the coarse register), then the next code for the
    rest of the wait.
    """
    state = {"phase": phase, "last": None}

    def counter(code, window):
        f = dco.frequency(code, 16)
        if state["last"] is not None:
            state["phase"] += (lag * state["last"] + (parameters.search_wait - lag) * f) * PERIOD / DIVIDE
        start = state["phase"]
        state["phase"] += window * PERIOD * f / DIVIDE
        state["last"] = f
        return int(np.floor(state["phase"]) - np.floor(start))

    return counter


def lock_case(parameters, dco, phase, restart_error_ps, lag=3):
    """One set lock sequence from reset release: kept code, preset and lock cycles.

    The search counts with carried_counter(), and the acquisition starts from
    the given restart error with the DCO's own coarse and fine steps at the
    kept code. lock_cycles is None without lock before the timeout.
    """
    p = parameters
    coarse, preset, used = search(p, dco, None, carried_counter(p, dco, phase, lag))
    above = min(coarse + 1, 63)
    local = dataclasses.replace(
        p, coarse_lock_code=coarse, f16_hz=dco.frequency(coarse, 16),
        coarse_step_hz=dco.frequency(above, 16) - dco.frequency(above - 1, 16),
        fine_weights_hz=tuple(np.diff([dco.frequency(coarse, n) for n in range(p.fine_max + 1)])))
    run = simulate(local, p.acquire_timeout, LoopLogic(local, preset, coarse=coarse),
                   error_s=restart_error_ps * 1e-12, stop=lambda state, k: state.lock)
    lock = run["lock_cycle"]
    if lock is not None:
        lock += p.start_cycles + p.bias_wait + used + p.restart_cycles
    return {"coarse": coarse, "preset": preset, "search_cycles": used, "lock_cycles": lock}
