#!/usr/bin/env python3
"""Multi-modulus divider bench: the chain driven like core 0's tap at 1.05 times the DCO's highest
frequency, its modulus stepped on every output edge, each period checked against its modulus."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco_sim  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

DECK = spicerun.ROOT / "benches/divider.sp"
MARGIN = 1.05
TOP = (63, 32)

# Source resistance of one side of tap 0, from `python3 benches/dco_sim.py tap` at tt (coarse 36,
# fine 16): 2 kohm of rppd across the pair took the swing from 0.703 to 0.634 V. It was measured
# at tt only and is used at every corner.
TAP_SOURCE_OHMS = 109.0

DRIVE = ("fin", "swing", "tapdc", "rsrc")

# COVERAGE
MODULI = range(28, 37)          # every modulus the chain is built for
ALTERNATING = (31, 32)          # the pair that flips every bit and the range extension
WORD_SETTLE = 1e-9              # bits read this long after the edge that set them
TOLERANCE = 0.5                 # a period off by more than half an input period is wrong
LATENCY = 2                     # output edges from the one that sets a word to its period


def chain_body(deck_text, drive):
    """The divider deck without its title, models, cells and .end, with the drive's parameters
    replaced; spicerun adds the corner's header and the cells."""
    if set(drive) != set(DRIVE):
        raise spicerun.SimulationError(f"the drive needs {', '.join(DRIVE)}")
    lines, found = [], set()
    for line in deck_text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith((".lib", ".include")) or word == ".end" or word.startswith(".param vdd"):
            continue
        match = re.match(r"^\.param\s+(\w+)\s*=", line.strip(), re.IGNORECASE)
        if match and match.group(1).lower() in drive:
            name = match.group(1).lower()
            lines.append(f".param {name}={drive[name]:.6g}")
            found.add(name)
            continue
        lines.append(line)
    missing = set(DRIVE) - found
    if missing:
        raise spicerun.SimulationError(f"the divider deck has no .param {', '.join(sorted(missing))}")
    return "\n".join(lines)


# MEASUREMENT
def words_at(time, bits, instants, vdd):
    """The modulus word on the pins at each instant; bits holds the columns m0 to m5. A bit within
    a fifth of the supply of mid-rail is not a word and fails."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 6 or bits.shape[1] != len(time):
        raise measure.MeasurementError(f"six bit columns of {len(time)} points expected")
    levels = np.array([np.interp(instants, time, column) for column in bits])
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise measure.MeasurementError("a modulus bit is between levels where it is read")
    weights = 2 ** np.arange(6)[:, None]
    return np.sum((levels > vdd / 2) * weights, axis=0).astype(int)


def check_periods(input_edges, output_edges, words):
    """Each output period against its modulus times the input period.

    words[k] is the word set on output edge k; it governs the period from edge k + 2 to edge
    k + 3. Returns the rows (period index, measured input periods, expected modulus) of every
    period that has an expected modulus."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size < 16:
        raise measure.MeasurementError(f"{input_edges.size} input edges, too few to time")
    if output_edges.size < 3:
        raise measure.MeasurementError(f"{output_edges.size} output edges, too few to count")
    if output_edges.size < 4 or len(words) < output_edges.size - 3:
        raise measure.MeasurementError("fewer words than output periods")
    if input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise measure.MeasurementError("the input does not span the output edges")
    step = np.diff(input_edges)
    input_period = float(np.median(step))
    if np.max(np.abs(step / input_period - 1)) > 0.05:
        raise measure.MeasurementError("the input period is not steady")
    rows = []
    for index in range(LATENCY, output_edges.size - 1):
        period = output_edges[index + 1] - output_edges[index]
        rows.append((index, period / input_period, int(words[index - LATENCY])))
    return rows, input_period


def count_errors(rows):
    return sum(1 for _, cycles, modulus in rows if abs(cycles - modulus) > TOLERANCE)


def check_coverage(rows):
    """The checked periods must hold every modulus and both orders of the alternating pair."""
    moduli = [modulus for _, _, modulus in rows]
    missing = sorted(set(MODULI) - set(moduli))
    if missing:
        raise measure.MeasurementError(f"no period checked at modulus {missing}")
    pairs = set(zip(moduli, moduli[1:]))
    low, high = ALTERNATING
    if (low, high) not in pairs or (high, low) not in pairs:
        raise measure.MeasurementError(f"{low} and {high} never alternate")


def edges_in_record(output_edges, input_edges, end):
    """The output edges that an input edge follows. The record can end on an output edge, and
    one in its last input period has no input edge after it, so it is dropped."""
    if input_edges.size < 2:
        raise measure.MeasurementError(f"{input_edges.size} input edges, too few to time")
    input_period = float(np.median(np.diff(input_edges)))
    return output_edges[output_edges <= end - input_period]


def read_run(path, vdd):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 2:
        raise spicerun.SimulationError(f"{path}: {data.shape} points and columns, 9 columns expected")
    time, drive, div = data[:, 0], data[:, 1], data[:, 2]
    bits = data[:, 3:].T
    input_edges = measure.crossings(time, drive, 0.0, "rise")
    output_edges = edges_in_record(measure.crossings(time, div, vdd / 2, "rise"), input_edges, time[-1])
    words = words_at(time, bits, output_edges + WORD_SETTLE, vdd)
    return input_edges, output_edges, words


def main():
    top = dco_sim.measure(*TOP, name="divider_top")
    drive = {"fin": MARGIN * top["freq"], "swing": top["amplitude_t0"], "tapdc": top["tap_dc"],
             "rsrc": TAP_SOURCE_OHMS}
    print(f"# DCO at coarse {TOP[0]}, fine {TOP[1]}: {top['freq'] / 1e9:.4f} GHz, tap 0 "
          f"{top['amplitude_t0']:.3f} V at {top['tap_dc']:.3f} V DC", flush=True)
    name = "divider_chain"
    figures = spicerun.run(chain_body(DECK.read_text(), drive), name)
    for key in ("divider_done", "power_mw", "pin_swing_v"):
        if key not in figures:
            raise spicerun.SimulationError(f"the divider deck printed no {key}")
    vdd = spicerun.corner()["vdd"]
    input_edges, output_edges, words = read_run(spicerun.workdir(name) / "divider_edges.txt", vdd)
    rows, input_period = check_periods(input_edges, output_edges, words)
    check_coverage(rows)
    for index, cycles, modulus in rows:
        print(f"# period {index}: {cycles:.3f} input periods, modulus {modulus}")
    steady = [cycles for _, cycles, modulus in rows if modulus == 32]
    print(f"drive_ghz = {drive['fin'] / 1e9:.4f}")
    print(f"tap_swing_v = {drive['swing']:.4f}")
    print(f"count_errors = {count_errors(rows)}")
    print(f"periods_checked = {len(rows)}")
    print(f"period_ns = {np.mean(steady) * input_period * 1e9:.6g}")
    print(f"power_mw = {figures['power_mw']:.6g}")
    print(f"pin_swing_v = {figures['pin_swing_v']:.6g}")
    spicerun.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, ValueError, OSError) as err:
        print(f"divider failed: {err}", file=sys.stderr)
        sys.exit(1)
