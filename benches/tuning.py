#!/usr/bin/env python3
"""DCO tuning bench: bit weights, fine units, band edges and stress on transistors."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402

TARGET = 4.0e9
STOP_NS = dco_sim.STOP_NS
WINDOW_NS = dco_sim.WINDOW_NS
FINE_MID = 16
CODES = 64
UNITS = 32
THREADS = int(os.environ.get("BOMRELL_THREADS", 4))  # DCO runs at once


# FREQUENCY MODEL
# The bank bench (dco_sim.py bank) holds the coarse bits binary to within 0.1 LSB at every corner,
# so a code's capacitance follows x = coarse + the weights of its fine units, in coarse steps.
# 1/f^2 is a smooth function of x, but not a straight line, because the amplitude grows with
# frequency and moves the devices' capacitance; a cubic fitted to the runs takes that up.

def inverse_square(freq):
    if not np.isfinite(freq) or freq <= 0:
        raise spicerun.SimulationError(f"frequency {freq} is not a positive number")
    return 1.0 / freq ** 2


def position(coarse, fine, weights):
    """x of a code: the coarse code plus the weights of fine units 0 to fine-1 (unit k sits in
    core k mod 4)."""
    if len(weights) != 4:
        raise spicerun.SimulationError("the model needs one unit weight a core")
    return coarse + sum(weights[k % 4] for k in range(fine))


def fit_model(points, shares=(1.0, 1.0, 1.0, 1.0)):
    """Cubic of 1/f^2 (in 1/GHz^2) against x/32 and a fine unit weight, fitted to points, a list
    of (coarse, fine, frequency in Hz). shares gives the four cores' units relative to their mean,
    as measured at the lock code."""
    if len(shares) != 4 or min(shares) <= 0:
        raise spicerun.SimulationError(f"unit shares must be four positive numbers: {shares}")
    points = [(c, f, inverse_square(freq) * 1e18) for c, f, freq in points]
    if len(points) < 6:
        raise spicerun.SimulationError(f"{len(points)} runs are too few for the model")
    top = max(points, key=lambda p: p[0])
    slope = (points[0][2] - top[2]) / max(1, top[0])

    def residuals(params):
        weights = [params[0] * share for share in shares]
        return [np.polyval(params[1:], position(c, f, weights) / 32) / value - 1
                for c, f, value in points]

    solution = least_squares(residuals, [0.07, 0.0, 0.0, -32 * slope, points[0][2]])
    if not solution.success:
        raise spicerun.SimulationError(f"model fit failed: {solution.message}")
    if solution.x[0] <= 0:
        raise spicerun.SimulationError("model gives fine units that lower the frequency")
    return {"weights": [float(solution.x[0] * share) for share in shares],
            "cubic": [float(c) for c in solution.x[1:]],
            "rms": float(np.sqrt(np.mean(np.square(solution.fun))))}


def unit_shares(freqs):
    """Each core's fine unit against their mean, from the frequencies at fine 16 to 20."""
    steps = -np.diff([inverse_square(f) for f in freqs])
    if len(steps) != 4 or np.any(steps <= 0):
        raise spicerun.SimulationError(f"a fine unit lowers the frequency: {steps}")
    return tuple(float(x) for x in steps / np.mean(steps))


def model_frequency(model, coarse, fine):
    value = np.polyval(model["cubic"], position(coarse, fine, model["weights"]) / 32)
    if not np.isfinite(value) or value <= 0:
        raise spicerun.SimulationError(f"model gives no frequency at coarse {coarse} fine {fine}")
    return 1e9 * value ** -0.5


def band_edges(fmin, fmax, target=TARGET):
    """Ends of the contiguous band around target in which each frequency lies in the fine range
    of two adjacent coarse codes. fmin[c] and fmax[c] are the fine extremes of code c."""
    fmin = np.asarray(fmin, dtype=float)
    fmax = np.asarray(fmax, dtype=float)
    if fmin.ndim != 1 or fmin.shape != fmax.shape or fmin.size < 2:
        raise spicerun.SimulationError("fmin and fmax must be lists of equal length, two or more")
    if not (np.all(np.isfinite(fmin)) and np.all(np.isfinite(fmax))):
        raise spicerun.SimulationError("a band limit is not finite")
    if np.any(fmax < fmin):
        raise spicerun.SimulationError("a code's fine range ends below its start")
    overlaps = []
    for code in range(len(fmin) - 1):
        low = max(fmin[code], fmin[code + 1])
        high = min(fmax[code], fmax[code + 1])
        if high > low:
            overlaps.append((low, high))
    if not overlaps:
        raise spicerun.SimulationError("no two adjacent coarse codes overlap")
    overlaps.sort()
    bands = []
    for low, high in overlaps:
        if bands and low <= bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], high)
        else:
            bands.append([low, high])
    for low, high in bands:
        if low <= target <= high:
            return float(low), float(high)
    raise spicerun.SimulationError(f"{target / 1e9:.3f} GHz is not inside a covered band")


def lock_code(frequency, target=TARGET):
    """Coarse code whose fine range holds the target, nearest it at fine 16; frequency(coarse,
    fine) gives a code's frequency."""
    best = None
    for code in range(CODES):
        if frequency(code, 0) <= target <= frequency(code, UNITS):
            error = abs(frequency(code, FINE_MID) - target)
            if best is None or error < best[0]:
                best = (error, code)
    if best is None:
        raise spicerun.SimulationError(f"no coarse code holds {target / 1e9:.3f} GHz in the model")
    return best[1]


def largest_step(freqs):
    """Largest step between neighbours of a rising list of frequencies; a step that does not
    rise is an error, since the code would then not be monotonic."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)):
        raise spicerun.SimulationError("need two or more finite frequencies")
    steps = np.diff(freqs)
    if np.any(steps <= 0):
        raise spicerun.SimulationError(f"a step does not raise the frequency: {steps}")
    return float(np.max(steps))


def worst_stress(results):
    """Largest stress among the runs that measured it, with its run and device."""
    worst = None
    for (coarse, fine), result in sorted(results.items()):
        if result.get("stress") is None:
            continue
        value = float(result["stress"])
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"stress at coarse {coarse} fine {fine} is not finite")
        if worst is None or value > worst[0]:
            worst = (value, f"coarse {coarse} fine {fine}, {result['stress_at']}")
    if worst is None:
        raise spicerun.SimulationError("no run measured the stress")
    return worst


# RUNS

def run(results, coarse, fine, stress=False):
    key = (coarse, fine)
    if key not in results or (stress and "stress" not in results[key]):
        result = dco_sim.measure(coarse, fine, STOP_NS, WINDOW_NS, stress=stress)
        if result["mode_corr"] < 0.99:
            raise spicerun.SimulationError(
                f"coarse {coarse} fine {fine}: taps 0 and 2 not in phase "
                f"(correlation {result['mode_corr']:.3f})")
        results[key] = result
        print(f"# coarse {coarse:2d} fine {fine:2d}: {result['freq'] / 1e9:.5f} GHz, "
              f"{result['current'] * 1e3:.3f} mA, tap {result['amplitude']:.3f} V, "
              f"drift {result['freq_drift'] / 1e3:+.1f} kHz {result['current_drift'] * 1e6:+.1f} uA, "
              f"bias tau {result['bias_tau'] * 1e9:.2f} ns, swing at 90% {result['risen_at'] * 1e9:.2f} ns"
              + (f", stress {result['stress']:.3f} V at {result['stress_at']}" if stress else ""),
              flush=True)
    return results[key]["freq"]


def settling(results):
    """Worst drifts over the window's halves, the slowest bias pole and the least margin of the
    window's start over five bias time constants after the start-up."""
    runs = list(results.values())
    start = (STOP_NS - WINDOW_NS) * 1e-9
    return {
        "dco_drift_khz": max(abs(r["freq_drift"]) for r in runs) / 1e3,
        "dco_current_drift_pct": max(abs(r["current_drift"]) / r["current"] for r in runs) * 100,
        "bias_tau_ns": max(r["bias_tau"] for r in runs) * 1e9,
        "settle_margin_ns": min(start - r["risen_at"] - dco_sim.BIAS_TAUS * r["bias_tau"]
                                for r in runs) * 1e9,
    }


def run_all(pool, results, requests):
    """Runs the (coarse, fine, stress) requests that results does not hold yet, side by side."""
    wanted = {}
    for coarse, fine, stress in requests:
        key = (coarse, fine)
        if key in results and (not stress or "stress" in results[key]):
            continue
        wanted[key] = wanted.get(key, False) or stress
    jobs = [pool.submit(run, results, coarse, fine, stress) for (coarse, fine), stress in wanted.items()]
    for job in jobs:
        job.result()


def points(results):
    return [(c, f, r["freq"]) for (c, f), r in sorted(results.items())]


def main():
    with spicerun.lowered():
        with ThreadPoolExecutor(THREADS, initializer=spicerun.same_priority()) as pool:
            return measure_all(pool)


def measure_all(pool):
    results = {}

    # BIT WEIGHTS
    run_all(pool, results, [(0, 0, True)] + [(1 << bit, 0, False) for bit in range(6)]
            + [(0, UNITS, False)])

    # FINE UNITS, ONE A CORE
    # fine 16 to 20 switch units 16 to 19, which sit in cores 0 to 3; the first lock code comes
    # from a model with equal units
    model = fit_model(points(results))
    code = lock_code(lambda c, f: model_frequency(model, c, f))
    run_all(pool, results, [(code, FINE_MID + n, n == 0) for n in range(5)])
    shares = unit_shares([run(results, code, FINE_MID + n, stress=(n == 0)) for n in range(5)])
    model = fit_model(points(results), shares)
    code = lock_code(lambda c, f: model_frequency(model, c, f))
    if code >= CODES - 1:
        raise spicerun.SimulationError("lock code at the top of the bank")

    # LOCK CODE
    run_all(pool, results, [(code, FINE_MID + n, n == 0) for n in range(5)]
            + [(code, 0, False), (code, UNITS, False), (code + 1, FINE_MID, False)])
    fine_freqs = [run(results, code, FINE_MID + n, stress=(n == 0)) for n in range(5)]
    fine_step = largest_step(fine_freqs)
    shares = unit_shares(fine_freqs)
    fine_low = run(results, code, 0)
    fine_high = run(results, code, UNITS)
    coarse_step = run(results, code + 1, FINE_MID) - run(results, code, FINE_MID)

    # BAND EDGES
    edges = (1, CODES - 2, CODES - 1)
    run_all(pool, results, [(edge, 0, False) for edge in edges]
            + [(edge, UNITS, edge == CODES - 1) for edge in edges])
    for edge in edges:
        run(results, edge, 0)
        run(results, edge, UNITS, stress=(edge == CODES - 1))
    model = fit_model(points(results), shares)
    fmin = [model_frequency(model, c, 0) for c in range(CODES)]
    fmax = [model_frequency(model, c, UNITS) for c in range(CODES)]
    for (c, f), result in results.items():
        if f == 0:
            fmin[c] = result["freq"]
        elif f == UNITS:
            fmax[c] = result["freq"]
    low, high = band_edges(fmin, fmax)

    stress, stress_at = worst_stress(results)
    print(f"# worst stress at {stress_at}")
    print(f"# model: unit weights {', '.join(f'{w:.4f}' for w in model['weights'])} coarse steps, "
          f"rms error {model['rms'] * 5e5:.3f} ppm of f", flush=True)
    figures = {
        "dco_low_ghz": low / 1e9,
        "dco_high_ghz": high / 1e9,
        "fine_step_mhz": fine_step / 1e6,
        "fine_span_steps": (fine_high - fine_low) / coarse_step,
        "coarse_step_mhz": coarse_step / 1e6,
        "dco_stress_v": stress,
        "coarse_lock_code": code,
        "dco_current_ma": results[(code, FINE_MID)]["current"] * 1e3,
        "dco_tap_v": results[(code, FINE_MID)]["amplitude"],
    }
    figures.update(settling(results))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")

    # RECORD FOR THE PLOT
    record = {
        "bench": "tuning", "corner": spicerun.corner()["name"], "view": spicerun.netlist_view(),
        "lock_code": code, "figures": figures, "model": model,
        "fmin_ghz": [f / 1e9 for f in fmin], "fmax_ghz": [f / 1e9 for f in fmax],
        "runs": [{"coarse": c, "fine": f, "freq_ghz": r["freq"] / 1e9,
                  "current_ma": r["current"] * 1e3, "stress_v": r.get("stress"),
                  "tap_v": r["amplitude"], "drift_khz": r["freq_drift"] / 1e3,
                  "current_drift_ua": r["current_drift"] * 1e6, "bias_tau_ns": r["bias_tau"] * 1e9,
                  "seconds": r["run"].get("seconds")} for (c, f), r in sorted(results.items())],
    }
    (spicerun.workdir("tuning") / "tuning.json").write_text(json.dumps(record, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:d}" if name == "coarse_lock_code" else f"{name} = {value:.6g}")
    spicerun.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError, OSError) as err:
        print(f"tuning failed: {err}", file=sys.stderr)
        sys.exit(1)
