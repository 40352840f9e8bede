#!/usr/bin/env python3
"""DCO tuning bench: bit weights, fine units, band edges and stress on transistors."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402

TARGET = 4.0e9
STOP_NS = 8.0
WINDOW_NS = 3.0
FINE_MID = 16


# CAPACITANCE MODEL
# Each switched unit moves 1/f^2 by a fixed amount, so the bit weights and the fine units
# measured one at a time predict every code; the band edges are then measured directly.

def inverse_square(freq):
    return 1.0 / freq ** 2


def predict(base, bit_terms, unit_terms, coarse, fine):
    value = base - sum(bit_terms[b] for b in range(6) if (coarse >> b) & 1)
    value -= sum(unit_terms[k % 4] for k in range(fine))
    return value ** -0.5


def band_edges(fmin, fmax, target=TARGET):
    """Ends of the contiguous band around target in which each frequency lies in the fine range
    of two adjacent coarse codes. fmin[c] and fmax[c] are the fine extremes of code c."""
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
            return low, high
    raise spicerun.SimulationError(f"{target / 1e9:.3f} GHz is not inside a covered band")


def lock_code(base, bit_terms, unit_terms):
    """Coarse code whose fine range holds the target, nearest it at fine 16."""
    best = None
    for code in range(64):
        low = predict(base, bit_terms, unit_terms, code, 0)
        high = predict(base, bit_terms, unit_terms, code, 32)
        if low <= TARGET <= high:
            error = abs(predict(base, bit_terms, unit_terms, code, FINE_MID) - TARGET)
            if best is None or error < best[0]:
                best = (error, code)
    if best is None:
        raise spicerun.SimulationError("no coarse code holds 4.0 GHz in the model")
    return best[1]


# RUNS

def run(results, coarse, fine, stress=False):
    key = (coarse, fine)
    if key not in results or (stress and "stress" not in results[key]):
        result = dco_sim.measure(coarse, fine, STOP_NS, WINDOW_NS, stress=stress,
                                 name=f"tuning_c{coarse}_f{fine}")
        if result["mode_corr"] < 0.99:
            raise spicerun.SimulationError(
                f"coarse {coarse} fine {fine}: taps 0 and 2 not in phase "
                f"(correlation {result['mode_corr']:.3f})")
        results[key] = result
        print(f"# coarse {coarse:2d} fine {fine:2d}: {result['freq'] / 1e9:.5f} GHz, "
              f"{result['current'] * 1e3:.2f} mA, tap {result['amplitude']:.3f} V"
              + (f", stress {result['stress']:.3f} V at {result['stress_at']}" if stress else ""),
              flush=True)
    return results[key]["freq"]


def main():
    results = {}

    # BIT WEIGHTS
    base = inverse_square(run(results, 0, 0, stress=True))
    bit_terms = [base - inverse_square(run(results, 1 << b, 0)) for b in range(6)]

    # FINE UNITS, ONE A CORE
    # fine 16 to 20 switch units 16 to 19, which sit in cores 0 to 3; the lock code comes from
    # a first guess of equal units
    rough_unit = base - inverse_square(run(results, 0, 32))
    rough = [rough_unit / 32] * 4
    code = lock_code(base, bit_terms, rough)
    steps = [run(results, code, FINE_MID + n, stress=(n == 0)) for n in range(5)]
    unit_terms = [inverse_square(steps[n]) - inverse_square(steps[n + 1]) for n in range(4)]
    if min(unit_terms) <= 0:
        raise spicerun.SimulationError(f"a fine unit lowers the frequency: {unit_terms}")
    code = lock_code(base, bit_terms, unit_terms)

    # LOCK CODE
    fine_steps = [run(results, code, FINE_MID + n + 1) - run(results, code, FINE_MID + n)
                  for n in range(4)]
    fine_low = run(results, code, 0)
    fine_high = run(results, code, 32)
    coarse_step = run(results, code + 1, FINE_MID) - run(results, code, FINE_MID)
    if code >= 63:
        raise spicerun.SimulationError("lock code at the top of the bank")

    # BAND EDGES
    fmin = [predict(base, bit_terms, unit_terms, c, 0) for c in range(64)]
    fmax = [predict(base, bit_terms, unit_terms, c, 32) for c in range(64)]
    for edge in (0, 1, 62, 63):
        fmin[edge] = run(results, edge, 0)
        fmax[edge] = run(results, edge, 32, stress=(edge == 63))
    fmin[code], fmax[code] = fine_low, fine_high
    low, high = band_edges(fmin, fmax)

    stress = max(r["stress"] for r in results.values() if "stress" in r)
    current = results[(code, FINE_MID)]["current"]
    record = {f"{c},{f}": {"freq": r["freq"], "current": r["current"],
                           "stress": r.get("stress")} for (c, f), r in sorted(results.items())}
    record = {"corner": spicerun.corner()["name"], "lock_code": code, "runs": record,
              "bit_mhz": [predict(base, bit_terms, unit_terms, 1 << b, 0) / 1e6
                          - predict(base, bit_terms, unit_terms, 0, 0) / 1e6 for b in range(6)],
              "band_ghz": [low / 1e9, high / 1e9]}
    (spicerun.workdir("tuning") / "tuning.json").write_text(json.dumps(record, indent=1))

    figures = {
        "dco_low_ghz": low / 1e9,
        "dco_high_ghz": high / 1e9,
        "fine_step_mhz": max(fine_steps) / 1e6,
        "fine_span_steps": (fine_high - fine_low) / coarse_step,
        "coarse_step_mhz": coarse_step / 1e6,
        "dco_stress_v": stress,
        "coarse_lock_code": code,
        "dco_current_ma": current * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name != "coarse_lock_code" else f"{name} = {value:d}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError, OSError) as err:
        print(f"tuning failed: {err}", file=sys.stderr)
        sys.exit(1)
