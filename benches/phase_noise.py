#!/usr/bin/env python3

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT

LOCK_CODES = dco_sim.LOCK_CODES
FINE = 16
STEPS_PER_CYCLE = 200
F_GUESS = 4.0e9

# KICKS
# A kick is a 10 ps trapezoid (4 ps edges); its time is its charge centroid. Drain kick i falls
# i/12 of a cycle past a whole number of cycles, so that the kicks sweep one cycle. The gate kicks
# follow them on g1n, away from the taps. One gate reading in six has come out several times the
# others on t0p, g1p and g1n alike, for a reason not yet found, so the gate ISF is a rough check.
# KICK_RUNS runs side by side share the kicks, each taking every other one. At tt one run of
# 42.8 ns took 11.4 minutes and two of 31.5 ns took 7.4, since each repeats only the 16 ns before
# the first kick.
KICK_EDGE = 4e-12
KICK_FLAT = 2e-12
DRAIN_CHARGE = 100e-15
GATE_CHARGE = 100e-15
DRAIN_KICKS = 12
GATE_KICKS = 6
SPACING_CYCLES = 5
SKIP_CYCLES = 3
GATE_PHASE = (DRAIN_KICKS - 1) / DRAIN_KICKS + 0.5  # first gate kick, cycles past the drain kicks' span
KICK_RUNS = 2
# the kicks wait past the start-up of the bank's bias nodes: with the open bits pulled to vt through
# the NMOS on their code pin, a 60 ns run at ss (coarse 52, fine 16) moved 18 kHz from 16 to 22 ns
# and under 2 kHz from 28 ns on, where the weaker pull had drifted 4 kHz a ns past 50 ns
FIRST_KICK_NS = 16.0
LEAD_NS = 1.5
# DRIFT
# The oscillator's drift is the frequency of the run's last END_NS, which begin END_WAIT_NS after
# the last kick, less that of the LEAD_NS run-in before the first kick; no kick falls in either
# window. Each kick moves the swing by about a quarter, and between kicks 5 cycles apart the
# frequency wanders by up to 1 MHz while the swing relaxes (ss, coarse 52), so the slope of the
# phase fit's cubic at its ends is partly the kicks' own; it is kept as fit_drift_hz.
END_WAIT_NS = 3.0
END_NS = 2.0
DRAIN_HARMONICS = 4
GATE_HARMONICS = 2
DRAIN_COIL = 0.4e-9               # Ld/4 of a corner, for the size of the tank's charge swing

# SUPPLY PUSHING
# Charge kicked into vt leaves a phase of a few mrad that relaxes over about 0.8 ns and is not
# linear at 1 pC, so the supply's ISF is read as the quasi-static pushing instead: two 50-step
# runs with PUSH_AMPS added into vt and taken out, read like dco_sim's runs after the bias has
# settled. Their common drift and the trap method's offset cancel in the difference.
PUSH_AMPS = 0.6e-3
PUSH_STEPS_PER_CYCLE = 50

# NOISE
# the white level is read at the last point of the sweep, 10^9.6 Hz, near the carrier
INSTANTS = 16
POINTS_PER_DECADE = 10
OFFSETS = np.logspace(4, 8, 41)
WHITE_HZ = 10 ** 9.6
PAIRS = 8


# EDGE AND PHASE READERS

def edges(time, signal):
    """Rising and falling crossings of signal less its mean, by linear interpolation."""
    time, signal = dco_sim.checked_waveform(time, signal)
    signal = signal - np.mean(signal)
    found = []
    for rising in (True, False):
        if rising:
            index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
        else:
            index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        found.append(t0 - v0 * (t1 - t0) / (v1 - v0))
    return found[0], found[1]


def merged_edges(rise, fall):
    """Both edge lists in time order with a flag for falling edges, after checking that they
    alternate at about half a period."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1 or rise.size < 4 or fall.size < 4:
        raise spicerun.SimulationError("fewer than four edges of each kind")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise spicerun.SimulationError("an edge time is not finite")
    times = np.concatenate([rise, fall])
    falling = np.concatenate([np.zeros(rise.size, bool), np.ones(fall.size, bool)])
    order = np.argsort(times, kind="stable")
    times, falling = times[order], falling[order]
    if np.any(falling[1:] == falling[:-1]):
        raise spicerun.SimulationError("rising and falling edges do not alternate")
    gaps = np.diff(times)
    half = np.median(gaps)
    if half <= 0 or np.any(gaps < 0.5 * half) or np.any(gaps > 1.5 * half):
        raise spicerun.SimulationError("an edge is missing or extra")
    return times, falling


def phase_steps(rise, fall, kicks, skip_cycles=SKIP_CYCLES, degree=3):
    """Phase shift (rad, positive when the edges come earlier) left by each kick, the rms residual
    (rad) of the fit and the drift of the frequency (Hz) from the first edge to the last.

    The edge times are fitted in one least-squares solve: a polynomial in the half-cycle index
    takes up the slow drift of the frequency, a constant the offset of the falling edges, and one
    step for each kick, with a constant for the odd cycles. The edges from a quarter cycle before a kick to skip_cycles (one figure,
    or one a kick) after it are left out, because the amplitude is still settling there."""
    times, falling = merged_edges(rise, fall)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise spicerun.SimulationError("no kick times")
    if np.any(np.diff(kicks) <= 0):
        raise spicerun.SimulationError("kick times do not increase")
    period = 2 * np.median(np.diff(times))
    skip = np.broadcast_to(np.asarray(skip_cycles, dtype=float), kicks.shape) * period
    if kicks[0] - times[0] < 2 * period or times[-1] - kicks[-1] < skip[-1] + 2 * period:
        raise spicerun.SimulationError("kicks too near the ends of the window")
    if np.any(np.diff(kicks) < skip[:-1] + period):
        raise spicerun.SimulationError("kicks too close for their edges to be read")

    # an edge inside the pulse moves with the kick's own charge, so a quarter cycle before each
    # kick is left out as well
    keep = np.ones(times.size, bool)
    for kick, wait in zip(kicks, skip):
        keep &= ~((times > kick - 0.25 * period) & (times <= kick + wait))
    index = np.arange(times.size, dtype=float)
    scaled = 2 * index / (times.size - 1) - 1
    columns = [scaled ** power for power in range(degree + 1)]
    columns.append(falling.astype(float))
    # the divider on the taps makes alternate cycles differ by a few femtoseconds
    columns.append((index // 2) % 2)
    columns += [(times > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise spicerun.SimulationError("the phase fit is singular")
    residual = times[keep] - matrix @ solution
    shifts = solution[degree + 3:]
    scale = 2 * np.pi / period
    slope = np.polynomial.polynomial.polyder(solution[:degree + 1])
    half_periods = np.polynomial.polynomial.polyval([-1.0, 1.0], slope) * 2 / (times.size - 1)
    drift = float(0.5 / half_periods[1] - 0.5 / half_periods[0])
    return -shifts * scale, float(np.sqrt(np.mean(residual ** 2)) * scale), drift


def kick_phases(rise, kicks):
    """Phase (rad, 0 to 2 pi) of the oscillation at each kick, counted from the last rising edge
    before it over the period of the two cycles before that."""
    rise = np.asarray(rise, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = np.nonzero(rise <= kick)[0]
        if before.size < 3:
            raise spicerun.SimulationError("fewer than three rising edges before a kick")
        last = before[-1]
        period = 0.5 * (rise[last] - rise[last - 2])
        phase = 2 * np.pi * (kick - rise[last]) / period
        if not 0 <= phase < 2 * np.pi * 1.05:
            raise spicerun.SimulationError("a kick falls in a stretched cycle")
        phases.append(phase % (2 * np.pi))
    return np.array(phases)


# ISF

def isf_fit(phases, values, harmonics=DRAIN_HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function sampled at phases,
    by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise spicerun.SimulationError("phases and values differ in shape")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise spicerun.SimulationError("an ISF sample is not finite")
    if phases.size < 2 * harmonics + 2:
        raise spicerun.SimulationError(f"{phases.size} samples for {harmonics} harmonics")
    ordered = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))
    if gaps.max() > np.pi / harmonics:
        raise spicerun.SimulationError("the kicks leave a gap in the cycle")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def isf_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ coefficients


# PHASE NOISE

def cyclostationary_dbc(isf, white, excess, offsets):
    """L(f) in dBc/Hz of one noise current with the ISF isf (rad/C) at the instants of one cycle.

    white holds its white density (A^2/Hz) at each instant and excess its density above white at
    each instant and offset (instants by offsets). The white part enters through the ISF's rms
    value, the excess, which is slow, through its mean over the cycle."""
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    excess = np.asarray(excess, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape or excess.shape != (isf.size, offsets.size):
        raise spicerun.SimulationError("ISF and noise densities differ in shape")
    if np.any(white < 0) or np.any(excess < 0) or np.any(offsets <= 0):
        raise spicerun.SimulationError("negative density or offset")
    slow = np.mean(isf[:, None] * np.sqrt(excess), axis=0) ** 2
    fast = np.mean(isf ** 2 * white)
    return 10 * np.log10((slow + fast) / (2 * (2 * np.pi * offsets) ** 2))


def power_sum_dbc(curves):
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if not curves:
        raise spicerun.SimulationError("no curves to add")
    return 10 * np.log10(np.sum([10 ** (curve / 10) for curve in curves], axis=0))


# KICKED RUNS

def kick_pulse(time, charge):
    """PWL corners of one kick whose charge centroid sits at time."""
    height = charge / (KICK_EDGE + KICK_FLAT)
    start = time - KICK_EDGE - KICK_FLAT / 2
    return [(start, 0.0), (start + KICK_EDGE, height), (start + KICK_EDGE + KICK_FLAT, height),
            (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]


def kick_source(name, node, kicks):
    """A current source into node that holds every kick of kicks (time, charge)."""
    corners = [(0.0, 0.0)]
    for time, charge in kicks:
        corners += kick_pulse(time, charge)
    values = " ".join(f"{time:.7e} {value:.6e}" for time, value in corners)
    return f"{name} 0 {node} PWL({values})"


def kick_plans(runs=KICK_RUNS, first=FIRST_KICK_NS * 1e-9, period=1 / F_GUESS,
               spacing=SPACING_CYCLES):
    """One plan {node: [(time, charge, cycles skipped after it)]} for each kicked run.

    Drain kick i falls i/DRAIN_KICKS of a cycle after a whole number of cycles from first, and gate
    kick j 5/12 + j/GATE_KICKS after one, however many runs share them; run k takes kicks k,
    k + runs, and so on, spacing cycles and a part of a cycle apart."""
    if runs < 1 or DRAIN_KICKS % runs or GATE_KICKS % runs:
        raise spicerun.SimulationError(f"{runs} kicked runs do not share the kicks evenly")
    plans = []
    for run in range(runs):
        drain = [(first + (count * spacing + index / DRAIN_KICKS) * period, DRAIN_CHARGE, SKIP_CYCLES)
                 for count, index in enumerate(range(run, DRAIN_KICKS, runs))]
        whole = len(drain) * spacing
        gate = [(first + (whole + count * spacing + GATE_PHASE + index / GATE_KICKS) * period,
                 GATE_CHARGE, SKIP_CYCLES)
                for count, index in enumerate(range(run, GATE_KICKS, runs))]
        plans.append({"xdco.d0p": drain, "xdco.g1n": gate})
    return plans


def run_length(plan):
    last = max(kicks[-1][0] for kicks in plan.values())
    return last + (END_WAIT_NS + END_NS) * 1e-9


def observed_nodes():
    """Nodes whose voltages over one cycle give the bias points and the mode's projections."""
    nodes = ["xdco.d0p", "xdco.d0n", "t0p", "t0n", "xdco.vt", "xdco.vg", "xdco.d3n", "xdco.g3n",
             "xdco.g1n", "xdco.y1p", "vbp"]
    for unit in (0, FINE):
        nodes += [f"xdco.xcore.f{unit}_{end}" for end in ("a", "b", "g", "s")]
    for bit in range(6):
        nodes += [f"xdco.xcoarse.d{bit}c0_a", f"xdco.xcoarse.d{bit}c0_b",
                  f"xdco.xcoarse.d{bit}_g", f"xdco.xcoarse.d{bit}_s"]
    nodes += [f"xdco.xl0.{node}" for node in ("dm", "dmr", "dam", "dbm", "gm", "gmr", "gam", "gbm")]
    return nodes


def kicked_body(coarse, fine, plan, tag):
    """dco_sim's deck at STEPS_PER_CYCLE, written from the start with its bias probe, and the kick
    sources and observed nodes added."""
    stop_ns = run_length(plan) * 1e9
    body = dco_sim.deck_body(coarse, fine, stop_ns, stop_ns - FIRST_KICK_NS + LEAD_NS,
                             steps_per_cycle=STEPS_PER_CYCLE, f_guess=F_GUESS, stress=False,
                             tag=tag, settle_probe=True)
    extra = ["* KICKS"]
    for index, (node, kicks) in enumerate(plan.items()):
        extra.append(kick_source(f"Ikick{index}", node, [(time, charge) for time, charge, _ in kicks]))
    nodes = [f"v({node})" for node in observed_nodes()]
    for first in range(0, len(nodes), 12):
        extra.append(".save " + " ".join(nodes[first:first + 12]))
    if ".control" not in body or "rusage all" not in body:
        raise spicerun.SimulationError("dco_sim's deck has changed its control block")
    body = body.replace(".control", "\n".join(extra) + "\n\n.control", 1)
    # wrdata prints seven digits, which leaves the edge times 10 fs apart, so the waveforms go
    # to a binary raw file at full precision
    writes = ["set filetype=binary",
              f"write {tag}.raw v(t0p) v(t0n) i(vddo) " + " ".join(nodes)]
    return body.replace("rusage all", "rusage all\n" + "\n".join(writes), 1)


def run_kicked(coarse, fine, plan, tag):
    spicerun.run(kicked_body(coarse, fine, plan, tag), tag, parents=dco_sim.PARENTS)
    return read_kicked(tag)


def read_kicked(tag):
    folder = spicerun.workdir(tag)
    vectors = read_binary_raw(folder / f"{tag}.raw")
    missing = [node for node in observed_nodes() if f"v({node})" not in vectors]
    if "time" not in vectors or missing:
        raise spicerun.SimulationError(f"{tag}: vectors not written: {(['time'] + missing)[:4]}")
    dco_sim.checked_waveform(vectors["time"], vectors["v(xdco.d0p)"])
    bias = dco_sim.read_vectors(folder / f"{tag}_bias.txt")
    if "frequency" not in bias or "zbias" not in bias:
        raise spicerun.SimulationError(f"{tag}: no bias impedance in the AC run")
    vectors["bias_tau"] = dco_sim.bias_time_constant(bias["frequency"], bias["zbias"])
    vectors["run"] = dco_sim.rusage((folder / f"{tag}.log").read_text())
    return vectors


def read_binary_raw(path):
    """Vectors of an ngspice binary raw file of real values, names in lower case."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spicerun.SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError) as err:
        raise spicerun.SimulationError(f"{path}: header not understood") from err
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise spicerun.SimulationError(f"{path} holds complex data")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise spicerun.SimulationError(f"{path}: {len(body)} bytes for {count} x {points} values")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def push_run(coarse, fine, amps, tag):
    """Frequency (Hz) and supply current (A) of one 50-step run with amps added into vt, read over
    dco_sim's window after the project's settling rule."""
    body = dco_sim.deck_body(coarse, fine, dco_sim.STOP_NS, dco_sim.WINDOW_NS,
                             steps_per_cycle=PUSH_STEPS_PER_CYCLE, f_guess=F_GUESS, stress=False,
                             tag=tag, settle_probe=True)
    line = f"* a steady current into vt, the stimulus of the pushing\nIpush 0 xdco.vt DC {amps:.6g}"
    body = body.replace(".control", line + "\n\n.control", 1)
    spicerun.run(body, tag, parents=dco_sim.PARENTS)
    return read_push(tag)


def read_push(tag):
    folder = spicerun.workdir(tag)
    taps = dco_sim.read_vectors(folder / f"{tag}_taps.txt")
    bias = dco_sim.read_vectors(folder / f"{tag}_bias.txt")
    if "frequency" not in bias or "zbias" not in bias:
        raise spicerun.SimulationError(f"{tag}: no bias impedance in the AC run")
    tau = dco_sim.bias_time_constant(bias["frequency"], bias["zbias"])
    time = taps["time"]
    swing = taps["v(t0p)"] - taps["v(t0n)"]
    start = (dco_sim.STOP_NS - dco_sim.WINDOW_NS) * 1e-9
    risen = dco_sim.swing_rise_at(time, swing, start)
    if dco_sim.amplitude_settled_at(time, swing, start) > start:
        raise spicerun.SimulationError(f"{tag}: the swing settles inside the window")
    if start - risen < dco_sim.BIAS_TAUS * tau:
        raise spicerun.SimulationError(f"{tag}: the window opens before the bias has settled")
    inside = time >= start
    if "i(vddb)" not in taps:
        raise spicerun.SimulationError(f"{tag}: no bias block current in the run")
    return (dco_sim.crossing_frequency(time[inside], swing[inside]),
            -float(np.mean(taps["i(vddo)"][inside])), -float(np.mean(taps["i(vddb)"][inside])))


def pushing_figures(freq_up, current_up, freq_down, current_down):
    """Frequency pushing by a current into vt (Hz/A) from the run with PUSH_AMPS in and the one
    with it out, and the mean ISF at vt (rad/C) that it gives."""
    slope = pushing_slope(freq_up, freq_down, PUSH_AMPS)
    return {"hz_per_amp": slope, "isf": 2 * np.pi * slope, "freq_up_hz": freq_up,
            "freq_down_hz": freq_down, "source_current_a": 0.5 * (current_up + current_down)}


def pushing_slope(freq_up, freq_down, amps):
    values = np.array([freq_up, freq_down, amps], dtype=float)
    if not np.all(np.isfinite(values)) or amps <= 0 or min(freq_up, freq_down) <= 0:
        raise spicerun.SimulationError(f"pushing needs two positive frequencies: {values}")
    return (freq_up - freq_down) / (2 * amps)


def figure_of_merit(level_dbc_hz, offset_hz, freq_hz, power_w):
    """The oscillator's figure of merit (dB) at one offset: -L + 20 log10(f0 / offset)
    - 10 log10(P / 1 mW)."""
    values = np.array([level_dbc_hz, offset_hz, freq_hz, power_w], dtype=float)
    if not np.all(np.isfinite(values)) or min(offset_hz, freq_hz, power_w) <= 0 or level_dbc_hz >= 0:
        raise spicerun.SimulationError(f"figure of merit needs a level below 0 dBc/Hz and positive "
                                       f"offset, frequency and power: {values}")
    return float(-level_dbc_hz + 20 * np.log10(freq_hz / offset_hz) - 10 * np.log10(power_w / 1e-3))


def port_signal(vectors):
    return vectors["v(xdco.d0p)"] - vectors["v(xdco.d0n)"]


def read_kicks(vectors, plan):
    """ISF samples (phase, rad/C) at each kicked node, and the run's checks: the start-up and the
    bias settled before the kicks, the drift of the frequency over the kicks and the rms residual
    of the phase fit."""
    time = vectors["time"]
    signal = port_signal(vectors)
    kicks = sorted((kick[0], kick[1], kick[2], node) for node, items in plan.items()
                   for kick in items)
    times = np.array([kick[0] for kick in kicks])
    checks = settle_checks(time, signal, times[0], vectors["bias_tau"])
    after = time >= times[0] - LEAD_NS * 1e-9
    rise, fall = edges(time[after], signal[after])
    steps, residual, fit_drift = phase_steps(rise, fall, times, [kick[2] for kick in kicks])
    drift, span = end_drift(time, signal, times[0], times[-1], checks["freq_hz"])
    # dco_sim's settling bound on drift over its read window, as a rate over the two windows' span
    bound = dco_sim.DRIFT_BOUND_HZ * span / (dco_sim.WINDOW_NS * 1e-9)
    if abs(drift) > bound:
        raise spicerun.SimulationError(
            f"the frequency drifts {drift / 1e3:.0f} kHz from the run-in to the end of the run, "
            f"{span * 1e9:.1f} ns apart (bound {bound / 1e3:.0f} kHz)")
    phases = kick_phases(rise, times)
    samples = {node: ([], []) for node in plan}
    for (_, charge, _, node), step, phase in zip(kicks, steps, phases):
        samples[node][0].append(phase)
        samples[node][1].append(step / charge)
    checks.update(fit_residual_rad=residual, drift_hz=drift, fit_drift_hz=fit_drift)
    return {node: (np.array(a), np.array(b)) for node, (a, b) in samples.items()}, checks


def merged_kicks(runs, plans):
    """read_kicks() of every kicked run, the samples of a node joined in the runs' order. The
    checks before the kicks are the first run's, and the fit and drift figures the largest of
    any run."""
    if not runs or len(runs) != len(plans):
        raise spicerun.SimulationError(f"{len(runs)} kicked runs for {len(plans)} plans")
    readings = [read_kicks(vectors, plan) for vectors, plan in zip(runs, plans)]
    samples = {node: tuple(np.concatenate([reading[0][node][part] for reading in readings])
                           for part in (0, 1))
               for node in readings[0][0]}
    checks = dict(readings[0][1])
    for figure in ("fit_residual_rad", "drift_hz", "fit_drift_hz"):
        checks[figure] = max((reading[1][figure] for reading in readings), key=abs)
    return samples, checks


def run_in_window(first_kick):
    """Start and end (s) of the LEAD_NS run-in. It ends a quarter cycle before the first kick, as
    the phase fit leaves out, because a crossing at the kick itself moves with the pulse; one that
    did read 4001.11 MHz against 4000.53 MHz on every cycle before it (tt, coarse 36)."""
    stop = first_kick - 0.25 / F_GUESS
    return stop - LEAD_NS * 1e-9, stop


def end_drift(time, signal, first_kick, last_kick, run_in_freq):
    """Frequency of the run's last END_NS, which must begin END_WAIT_NS or more after the last
    kick, less run_in_freq, the frequency of the LEAD_NS before the first kick; and the time (s)
    between the middles of the two windows."""
    start = time[-1] - END_NS * 1e-9
    if start < last_kick + END_WAIT_NS * 1e-9 * (1 - 1e-6):
        raise spicerun.SimulationError(
            f"the end window begins {(start - last_kick) * 1e9:.2f} ns after the last kick, "
            f"less than {END_WAIT_NS} ns")
    end = time >= start
    freq = dco_sim.crossing_frequency(time[end], signal[end])
    run_in_start, run_in_stop = run_in_window(first_kick)
    run_in_middle = 0.5 * (run_in_start + run_in_stop)
    return freq - run_in_freq, (start + 0.5 * END_NS * 1e-9) - run_in_middle


def settle_checks(time, signal, first_kick, tau):
    """The project's settling rule before the first kick: the swing risen at least five bias time
    constants earlier and settled to 2% over the run-in cycles."""
    start, stop = run_in_window(first_kick)
    before = time < stop
    risen = dco_sim.swing_rise_at(time[before], signal[before], start)
    settled = dco_sim.amplitude_settled_at(time[before], signal[before], start)
    if start - risen < dco_sim.BIAS_TAUS * tau:
        raise spicerun.SimulationError(
            f"the kicks start {(start - risen) * 1e9:.2f} ns after the start-up, less than "
            f"{dco_sim.BIAS_TAUS} bias time constants of {tau * 1e9:.2f} ns")
    if settled > start:
        raise spicerun.SimulationError("the swing settles after the run-in starts")
    lead = before & (time >= start)
    return {"bias_tau_s": float(tau), "risen_s": risen, "settled_s": settled,
            "swing_v": float(0.5 * np.ptp(signal[lead])),
            "freq_hz": dco_sim.crossing_frequency(time[lead], signal[lead])}


# BIAS POINTS

def cycle_instants(vectors, first_kick, count=INSTANTS):
    """Times of count instants spread over the last whole cycle before first_kick, from the
    port's rising edge, and the cycle's period."""
    rise, _ = edges(vectors["time"], port_signal(vectors))
    before = rise[rise < first_kick - 0.5 / F_GUESS]
    if before.size < 2:
        raise spicerun.SimulationError("no whole cycle before the first kick")
    start, period = before[-2], before[-1] - before[-2]
    return start + period * np.arange(count) / count, period


def node_values(vectors, node, instants):
    key = f"v({node})"
    if key not in vectors:
        raise spicerun.SimulationError(f"node {node} was not written")
    return np.interp(instants, vectors["time"], vectors[key])


def fundamental(vectors, node_a, node_b, start, period, points=64):
    """Complex amplitude of the first harmonic of v(node_a) - v(node_b) over one cycle; a node of
    None is ground."""
    grid = start + period * np.arange(points) / points
    value = node_values(vectors, node_a, grid)
    if node_b is not None:
        value = value - node_values(vectors, node_b, grid)
    return 2 * np.fft.rfft(value)[1] / points


# NOISY DEVICES
# Each device on the tank is copied into the noise deck between ideal sources at its terminal
# voltages, and the current of one terminal's source is the output. The copies take their sizes
# from the analog files, so they follow the design.

def instance_fields(cell, name):
    """Nodes, model and parameters of one instance line of analog/CELL.sp."""
    for line in (ROOT / "analog" / f"{cell}.sp").read_text().splitlines():
        fields = without_comment(line).split()
        if fields and fields[0].lower() == name.lower():
            params = [field for field in fields[1:] if "=" in field]
            others = [field for field in fields[1:] if "=" not in field]
            return others[:-1], others[-1], " ".join(params)
    raise spicerun.SimulationError(f"no instance {name} in analog/{cell}.sp")


def without_comment(line):
    """A netlist line without its end-of-line comment (; or $)."""
    return re.split(r";|\s\$", line, maxsplit=1)[0]


def coil_resistors():
    """(name, node a, node b, ohms) of the series resistors of coil_pi."""
    found = []
    for line in (ROOT / "analog/coil_pi.sp").read_text().splitlines():
        fields = without_comment(line).split()
        if len(fields) == 4 and fields[0][0] in "Rr":
            found.append((fields[0].lower(), fields[1].lower(), fields[2].lower(),
                          spice_number(fields[3])))
    if len(found) < 6:
        raise spicerun.SimulationError("coil_pi has fewer than six series resistors")
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.lower())
    if not match:
        raise spicerun.SimulationError(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def noisy_devices():
    """Every noise source of the tank: (label, group, kind, instance fields, nodes of its
    terminals in the DCO deck, count of like devices, cyclostationary).

    kind is mos (drain, gate, source, bulk), rppd (a, b, bulk) or res (a, b). Like devices sit
    at the same place in another core or corner of the square, so they are counted rather than
    simulated."""
    devices = []
    pair = instance_fields("dco_core", "XM0p")
    devices.append(("pair", "pair", "mos", pair, ("xdco.d0p", "t0n", None, None), PAIRS, True))
    for unit, state in ((0, "off"), (FINE, "on")):
        core = f"xdco.xcore.f{unit}"
        devices.append((f"fine{unit}", "bank", "mos", instance_fields("dco_core", f"XMF{unit}"),
                        (f"{core}_a", f"{core}_g", f"{core}_b", None), 16, True))
        for end in "ab":
            devices.append((f"fine{unit}{end}", "bank", "rppd",
                            instance_fields("dco_core", f"XRF{unit}{end}"),
                            (f"{core}_{end}", f"{core}_s", None), 16, False))
    for bit in range(6):
        unit = f"xdco.xcoarse.d{bit}c0"
        devices.append((f"coarse{bit}", "bank", "mos",
                        instance_fields("dco_coarse", f"XMD{bit}C0"),
                        (f"{unit}_a", f"xdco.xcoarse.d{bit}_g", f"{unit}_b", None), 4, True))
        for end in "ab":
            devices.append((f"coarse{bit}{end}", "bank", "rppd",
                            instance_fields("dco_coarse", f"XRD{bit}C0{end}"),
                            (f"{unit}_{end}", f"xdco.xcoarse.d{bit}_s", None), 4, False))
    coil_nodes = {"da": "xdco.d0p", "db": "xdco.d3n", "tap": "xdco.vt", "ga": "t0p",
                  "gb": "xdco.g3n", "gbias": "xdco.vg"}
    for name, node_a, node_b, ohms in coil_resistors():
        nodes = tuple(coil_nodes.get(node, f"xdco.xl0.{node}") for node in (node_a, node_b))
        devices.append((f"coil_{name}", "coil", "res", ((), "", f"{ohms:.6g}"), nodes, 4, False))
    devices.append(("wire_d", "other", "rppd", instance_fields("dco_core", "XRD0"),
                    ("xdco.d0p", "xdco.d3n", None), 4, False))
    devices.append(("wire_g", "other", "rppd", instance_fields("dco_core", "XRG0"),
                    ("t0p", "xdco.g3n", None), 4, False))
    devices.append(("gate_return", "other", "rppd", instance_fields("dco", "XRG"),
                    ("xdco.vg", "xdco.vt", None), 1, False))
    devices.append(("dummy_load", "other", "rppd", instance_fields("dco", "XRY1p"),
                    ("xdco.y1p", "xdco.vt", None), 4, False))
    return devices


# NOISE DECK

def terminal_lines(copy, index, volts):
    return [f"V{copy}_{index} {copy}_{index} 0 {volts:.6f}"]


def noise_body(devices, vectors, instants, tag):
    """Copies of every noisy device at the instants (cyclostationary devices) or at the cycle's
    mean (the others), each sensed at its first terminal, and the supply source with its own
    bias block at each instant; returns the deck body and the copies as {copy: (label, instant,
    sense prefixes)}."""
    lines = ["* REFERENCE INPUT",
             "* the output chain starts from a nearly zero copy of vref, since .noise needs an input",
             "Vref vref 0 DC 0 AC 1", "Rref vref 0 1k", "Eref o0 0 vref 0 1e-12", ""]
    copies = {}
    chain = 0

    def sense(copy):
        nonlocal chain
        chain += 1
        lines.append(f"H{copy} o{chain} o{chain - 1} V{copy}_1 1")

    for label, _, kind, (_, model, params), nodes, _, cyclic in devices:
        points = list(enumerate(instants)) if cyclic else [("m", None)]
        for index, instant in points:
            copy = f"pn{label}_{index}"
            if instant is None:
                volts = [0.0 if node is None else float(np.mean(node_values(vectors, node, instants)))
                         for node in nodes]
            else:
                volts = [0.0 if node is None else float(node_values(vectors, node, [instant])[0])
                         for node in nodes]
            terminals = " ".join(f"{copy}_{k + 1}" for k in range(len(nodes)))
            if kind == "res":
                lines.append(f"R{copy} {terminals} {params}")
                prefixes = [f"onoise_r{copy}"]
            elif kind == "rppd":
                lines.append(f"X{copy} {copy}_1 {copy}_2 0 {model} {params}")
                prefixes = [f"onoise_n.x{copy}."]
                volts = volts[:2]
            else:
                lines.append(f"X{copy} {terminals} {model} {params}")
                prefixes = [f"onoise_n.x{copy}."]
            for k, value in enumerate(volts):
                lines += terminal_lines(copy, k + 1, value)
            sense(copy)
            copies[copy] = (label, index, prefixes)

    _, model, params = instance_fields("dco", "XMS")
    for index, instant in enumerate(instants):
        copy = f"pnsup_{index}"
        vt = float(node_values(vectors, "xdco.vt", [instant])[0])
        lines += [f"V{copy}dd {copy}_vdd 0 {{vdd}}",
                  f"I{copy}r {copy}_vdd {copy}_iref {dco_sim.IREF:g}",
                  f"X{copy}b {copy}_vdd 0 {copy}_iref {copy}_vbn {copy}_vbp 0 bias",
                  f"X{copy}s {copy}_1 {copy}_vbp {copy}_vdd {copy}_vdd {model} {params}",
                  f"V{copy}_1 {copy}_1 0 {vt:.6f}"]
        sense(copy)
        copies[copy] = ("supply", index, [f"onoise_n.x{copy}s."])
        copies[copy + "b"] = ("mirror", index, [f"onoise_n.x{copy}b."])

    lines += ["", ".control", "set filetype=ascii",
              f"noise v(o{chain}) Vref dec {POINTS_PER_DECADE} {OFFSETS[0]:g} {WHITE_HZ:g} 1",
              "setplot noise1", f"write {tag}.raw", ".endc"]
    return "\n".join(lines), copies


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values."""
    text = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError) as err:
        raise spicerun.SimulationError(f"{path} is not an ASCII raw file") from err
    names = [line.split("\t")[2] for line in text[start:start + count]]
    numbers = []
    for line in text[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise spicerun.SimulationError(f"{path}: {len(numbers)} values for {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(raw, prefixes):
    """Noise current density (A^2/Hz) of the devices under the prefixes: the sum of the squares of
    their totals, each total being a vector that is not another one's part."""
    names = [name for name in raw if any(name.startswith(prefix) for prefix in prefixes)]
    totals = [name for name in names
              if not any(name != other and name.startswith(other + "_") for other in names)]
    if not totals:
        raise spicerun.SimulationError(f"no noise vectors under {prefixes[0]}")
    return np.sum([raw[name] ** 2 for name in totals], axis=0)


def run_noise(devices, vectors, instants, tag):
    body, copies = noise_body(devices, vectors, instants, tag)
    spicerun.run(body, tag)
    folder = spicerun.workdir(tag)
    raw = read_raw(folder / f"{tag}.raw")
    freq = raw.get("frequency")
    if freq is None or freq.size < OFFSETS.size + 1 or not np.allclose(
            freq[:OFFSETS.size], OFFSETS, rtol=1e-6) or not np.isclose(freq[-1], WHITE_HZ,
                                                                       rtol=1e-6):
        raise spicerun.SimulationError(f"{tag}: the noise sweep is not at the offsets")
    densities = {}
    for copy, (label, index, prefixes) in copies.items():
        density = device_densities(raw, prefixes)
        densities[(label, index)] = (density[:OFFSETS.size], float(density[-1]))
    return densities


# PHASE NOISE BY SOURCE

SOURCES = ("pair_thermal", "pair_flicker", "coil", "bank", "supply", "bias_mirror", "other")


def split_density(densities, label, count):
    """Densities of one device at count instants: white (instants) and the excess over white
    (instants by offsets); a device at the cycle's mean is repeated."""
    keys = [(label, index) for index in range(count)]
    if keys[0] not in densities:
        keys = [(label, "m")] * count
    white = np.array([densities[key][1] for key in keys])
    offsets = np.array([densities[key][0] for key in keys])
    return white, np.clip(offsets - white[:, None], 0, None)


def by_source(isf, densities, devices, vectors, start, period):
    """L(f) in dBc/Hz of every group of sources, from the ISFs at the instants."""
    count = isf["drain"].size
    port = abs(fundamental(vectors, "xdco.d0p", "xdco.d0n", start, period))
    drain_diff = isf["drain"] - isf["drain_opposite"]
    groups = {name: [] for name in SOURCES}
    for label, group, kind, _, nodes, like, _ in devices:
        white, excess = split_density(densities, label, count)
        gain = 10 * np.log10(like)
        if label == "pair":
            zeros = np.zeros_like(excess)
            groups["pair_thermal"].append(
                cyclostationary_dbc(isf["drain"], white, zeros, OFFSETS) + gain)
            groups["pair_flicker"].append(
                cyclostationary_dbc(isf["drain"], np.zeros_like(white), excess, OFFSETS) + gain)
            continue
        far = nodes[2] if kind == "mos" else nodes[1]
        ratio = abs(fundamental(vectors, nodes[0], far, start, period)) / port
        groups[group].append(cyclostationary_dbc(drain_diff * ratio, white, excess, OFFSETS) + gain)
    for label, name in (("supply", "supply"), ("mirror", "bias_mirror")):
        white, excess = split_density(densities, label, count)
        groups[name].append(cyclostationary_dbc(isf["supply"], white, excess, OFFSETS))
    return {name: power_sum_dbc(curves) for name, curves in groups.items()}


def flicker_range(isf, error, densities):
    """The pair's flicker at each offset with the drain ISF moved by -error and +error, since
    only a small part of the ISF, its mean over the conducting phase, carries the flicker."""
    white, excess = split_density(densities, "pair", isf["drain"].size)
    zeros = np.zeros_like(white)
    curves = [cyclostationary_dbc(isf["drain"] + sign * error, zeros, excess, OFFSETS)
              + 10 * np.log10(PAIRS) for sign in (-1, 1)]
    return np.minimum(*curves), np.maximum(*curves)


def at_offset(curve, offset):
    return float(np.interp(np.log10(offset), np.log10(OFFSETS), curve))


def measure(coarse=None, fine=FINE, name="pn"):
    """Phase noise of the DCO at the corner that spicerun.corner() gives, by source.

    The kicked runs at STEPS_PER_CYCLE go side by side with the two pushing runs, which take one
    worker in turn, then one .noise deck. Returns
    offset_hz, total_dbc_hz and by_source (dBc/Hz at each offset), l1mhz_dbc and l10mhz_dbc,
    the same by source at 1 and 10 MHz, freq_hz, swing_v, isf (phase grid and the ISFs in rad/C),
    kick (sizes), checks and runs (ngspice's points and seconds). Every figure is an estimate from
    simulated sensitivities and device noise. Raises spicerun.SimulationError when a run fails or
    a reading does not hold."""
    if coarse is None:
        corner_name = spicerun.corner()["name"]
        if corner_name not in LOCK_CODES:
            raise spicerun.SimulationError(f"no lock code for corner {corner_name}")
        coarse = LOCK_CODES[corner_name]
    with ThreadPoolExecutor(KICK_RUNS + 1) as pool:
        def submit(label, function, *args):
            return pool.submit(function, *args)
        return finish(start(submit, submit, coarse, fine, name))


def start(kick, push, coarse, fine=FINE, name="pn"):
    """Submits the kicked runs through kick(label, function, *args) and the pushing runs through
    push(label, function, *args), each of which returns a future; finish() reads them."""
    plans = kick_plans()
    tags = [f"{name}_kicks"] if len(plans) == 1 else [f"{name}_kicks{k}" for k in range(len(plans))]
    kicked = [kick(f"kicked run {tag}", run_kicked, coarse, fine, plan, tag)
              for plan, tag in zip(plans, tags)]
    push_tags = [f"{name}_push_up", f"{name}_push_down"]
    pushed = [push(f"pushing run {tag}", push_run, coarse, fine, sign * PUSH_AMPS, tag)
              for tag, sign in zip(push_tags, (1, -1))]
    return {"coarse": coarse, "fine": fine, "name": name, "plans": plans, "kicked": kicked,
            "pushed": pushed, "tags": tags + push_tags}


def cancel(started):
    """Drops the runs of start() that have not begun and stops those that have."""
    for job in started["kicked"] + started["pushed"]:
        job.cancel()
    for tag in started["tags"]:
        spicerun.stop(tag)


def finish(started):
    """The phase noise from the runs of start(), once they have ended."""
    vectors = [job.result() for job in started["kicked"]]
    (up, current_up, bias_up), (down, current_down, bias_down) = (job.result() for job in started["pushed"])
    push = pushing_figures(up, current_up, down, current_down)
    push["bias_current_a"] = 0.5 * (bias_up + bias_down)
    result = analyse(vectors, started["plans"], push, f"{started['name']}_noise")
    result.update(corner=spicerun.corner()["name"], coarse=started["coarse"], fine=started["fine"])
    return result


def analyse(runs, plans, push, noise_tag):
    """The phase noise by source from the kicked runs (vectors of each, with its plan), the pushing
    and the noise deck that they set up. The bias points are those of the first run."""
    samples, checks = merged_kicks(runs, plans)
    vectors, plan = runs[0], plans[0]
    drain = isf_fit(*samples["xdco.d0p"], harmonics=DRAIN_HARMONICS)
    gate = isf_fit(*samples["xdco.g1n"], harmonics=GATE_HARMONICS)
    first_kick = plan["xdco.d0p"][0][0]
    instants, period = cycle_instants(vectors, first_kick)
    start = instants[0]
    theta = 2 * np.pi * (instants - start) / period
    isf = {"drain": isf_eval(drain, theta), "drain_opposite": isf_eval(drain, theta + np.pi),
           "supply": np.full(theta.size, push["isf"])}
    devices = noisy_devices()
    densities = run_noise(devices, vectors, instants, noise_tag)
    sources = by_source(isf, densities, devices, vectors, start, period)
    total = power_sum_dbc(list(sources.values()))
    drain_fit = isf_eval(drain, samples["xdco.d0p"][0])
    fit_error = float(np.sqrt(np.mean((drain_fit - samples["xdco.d0p"][1]) ** 2)))
    flicker_low, flicker_high = flicker_range(isf, fit_error, densities)

    freq = 1 / period
    node = abs(fundamental(vectors, "xdco.d0p", None, start, period))
    swing_charge = node / ((2 * np.pi * freq) ** 2 * DRAIN_COIL)
    gate_node = abs(fundamental(vectors, "xdco.g1n", None, start, period))
    grid = np.linspace(0, 2 * np.pi, 73)
    return {
        "freq_hz": freq,
        "swing_v": checks["swing_v"],
        "offset_hz": OFFSETS.copy(), "total_dbc_hz": total, "by_source": sources,
        "l1mhz_dbc": at_offset(total, 1e6), "l10mhz_dbc": at_offset(total, 10e6),
        "by_source_1mhz": {key: at_offset(curve, 1e6) for key, curve in sources.items()},
        "by_source_10mhz": {key: at_offset(curve, 10e6) for key, curve in sources.items()},
        "pair_flicker_range_1mhz": (at_offset(flicker_low, 1e6), at_offset(flicker_high, 1e6)),
        "isf": {"phase": grid, "drain": isf_eval(drain, grid), "gate": isf_eval(gate, grid),
                "supply_mean": push["isf"], "drain_samples": samples["xdco.d0p"],
                "gate_samples": samples["xdco.g1n"],
                "drain_fit_rms": fit_error,
                "gate_projected_rms": float(np.sqrt(np.mean(isf_eval(drain, grid) ** 2))
                                            * gate_node / node)},
        "pushing": push,
        "kick": {"drain_c": DRAIN_CHARGE, "gate_c": GATE_CHARGE,
                 "swing_charge_c": swing_charge,
                 "largest_step_rad": float(np.max(np.abs(samples["xdco.d0p"][1])) * DRAIN_CHARGE)},
        "checks": checks,
        "run": {key: sum(run["run"].get(key, float("nan")) for run in runs)
                for key in ("points", "seconds")},
    }


# PLOT

LABELS = {"pair_thermal": "pair, thermal", "pair_flicker": "pair, flicker", "coil": "coil loss",
          "bank": "bank switches and bias resistors", "supply": "supply source",
          "bias_mirror": "bias mirror (through vbp)", "other": "wires, gate return, dummy loads"}


def save(result, path, view):
    """The curves that plot() draws, for a plot of a bench's run after the bench has ended."""
    record = {"corner": result["corner"], "coarse": int(result["coarse"]),
              "fine": int(result["fine"]), "freq_hz": float(result["freq_hz"]), "view": view,
              "offset_hz": [float(value) for value in result["offset_hz"]],
              "total_dbc_hz": [float(value) for value in result["total_dbc_hz"]],
              "by_source": {key: [float(value) for value in result["by_source"][key]]
                            for key in SOURCES}}
    Path(path).write_text(json.dumps(record, indent=1))


def load(path):
    record = json.loads(Path(path).read_text())
    for key in ("corner", "coarse", "fine", "freq_hz", "view", "offset_hz", "total_dbc_hz",
                "by_source"):
        if key not in record:
            raise ValueError(f"{path} has no {key}")
    missing = [key for key in SOURCES if key not in record["by_source"]]
    if missing:
        raise ValueError(f"{path} has no curve of {', '.join(missing)}")
    size = len(record["offset_hz"])
    if size == 0 or any(len(curve) != size for curve in
                        [record["total_dbc_hz"], *record["by_source"].values()]):
        raise ValueError(f"{path}: curves and offsets differ in length")
    record["offset_hz"] = np.array(record["offset_hz"])
    record["total_dbc_hz"] = np.array(record["total_dbc_hz"])
    record["by_source"] = {key: np.array(curve) for key, curve in record["by_source"].items()}
    return record


def plot(result, path, command, view="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for key in SOURCES:
        axes.semilogx(result["offset_hz"], result["by_source"][key], label=LABELS[key],
                      linewidth=1)
    axes.semilogx(result["offset_hz"], result["total_dbc_hz"], "k", label="total", linewidth=2)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-200, np.min(result["total_dbc_hz"]) - 40),
                  np.max(result["total_dbc_hz"]) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"DCO phase noise at {result['corner']}, coarse {result['coarse']}, fine "
                   f"{result['fine']}, {result['freq_hz'] / 1e9:.4f} GHz ({view})\n"
                   "estimate from simulated sensitivities and device noise, not a periodic "
                   f"noise analysis\n{command}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="DCO phase noise by source at one corner")
    parser.add_argument("--coarse", type=int, help="coarse code, else the corner's lock code")
    parser.add_argument("--plot", help="PNG of L(f) by source")
    parser.add_argument("--data", help="phase_noise.json of a model bench run: plot it, run nothing")
    parser.add_argument("--run", help="the run that --data came from, for the plot's title")
    args = parser.parse_args()
    if args.data:
        if not args.plot or not args.run:
            parser.error("--data needs --plot and --run")
        record = load(args.data)
        plot(record, args.plot, f"model bench, {args.run}", record["view"])
        return
    result = measure(coarse=args.coarse)
    print(f"pn_freq_ghz = {result['freq_hz'] / 1e9:.6f}")
    print(f"pn_l1mhz_dbc = {result['l1mhz_dbc']:.2f}")
    print(f"pn_l10mhz_dbc = {result['l10mhz_dbc']:.2f}")
    for key in SOURCES:
        print(f"pn_{key}_1mhz_dbc = {result['by_source_1mhz'][key]:.2f}")
        print(f"pn_{key}_10mhz_dbc = {result['by_source_10mhz'][key]:.2f}")
    low, high = result["pair_flicker_range_1mhz"]
    print(f"pn_pair_flicker_1mhz_low_dbc = {low:.2f}")
    print(f"pn_pair_flicker_1mhz_high_dbc = {high:.2f}")
    isf = result["isf"]
    print(f"pn_isf_drain_fit_rms = {isf['drain_fit_rms']:.4e}")
    print(f"pn_isf_drain_rms = {np.sqrt(np.mean(isf['drain'][:-1] ** 2)):.4e}")
    print(f"pn_isf_drain_mean = {np.mean(isf['drain'][:-1]):.4e}")
    print(f"pn_isf_gate_rms = {np.sqrt(np.mean(isf['gate'][:-1] ** 2)):.4e}")
    print(f"pn_isf_gate_projected_rms = {isf['gate_projected_rms']:.4e}")
    print(f"pn_isf_supply_mean = {isf['supply_mean']:.4e}")
    print(f"pn_pushing_mhz_per_ma = {result['pushing']['hz_per_amp'] / 1e9:.4f}")
    print(f"pn_source_current_ma = {result['pushing']['source_current_a'] * 1e3:.3f}")
    print(f"pn_bias_current_ma = {result['pushing']['bias_current_a'] * 1e3:.3f}")
    print(f"pn_kick_share = {result['kick']['drain_c'] / result['kick']['swing_charge_c']:.4f}")
    print(f"pn_largest_step_rad = {result['kick']['largest_step_rad']:.4g}")
    for figure, value in result["checks"].items():
        print(f"pn_{figure} = {value:.6g}")
    print(f"pn_points = {result['run'].get('points', float('nan')):.0f}")
    print(f"pn_seconds = {result['run'].get('seconds', float('nan')):.1f}")
    print(f"# {result['corner']}, coarse {result['coarse']}, fine {result['fine']}: estimate from "
          "simulated sensitivities and device noise (schematic)")
    if args.plot:
        command = f"BOMRELL_CORNER={result['corner']} python3 benches/phase_noise.py --plot"
        plot(result, args.plot, command)


if __name__ == "__main__":
    main()
